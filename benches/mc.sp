* mc: Ron of two switch cells side by side, one mismatch sample

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell twice as Xa and Xb, the kit's junctions
* of the isolated wells of each, and the bias current ibias. Each cell has
* its own driver, ibias source and 50 ohm source and load; the bench drives
* only en, the supplies, ibias and the ports. The three levels are points of
* one dc sweep, so they share one draw of the sample's mismatch.
.include bench.spice

* gmin of 1e-10 S: with the default 1e-12 S the operating point of the extracted cell did not converge at some
* areas of the kit's pw2dn well junctions (an mc sample at ss_hot ran 8 min without converging; with this gmin it
* converged in 107 s, to the figures that the same sample gave with its well areas moved by 0.1 um2, to four digits)
.options gmin=1e-10

* the level as a part of vdd, swept by the dc analysis below
Vfrac   frac  0     0.5

Vvdd    vdd   0     {vdd}
Vvhv    vhv   0     {vhv}
Vss     vss   0     0
Ven     en    0     {vdd}

Iibiasa 0     iba   {ibias}
Bsrca   srca  0     V = v(vdd) * v(frac) + 0.005
Rsrca   srca  rowa  50
Rloada  cola  loada 50
Bloada  loada 0     V = v(vdd) * v(frac) - 0.005

Iibiasb 0     ibb   {ibias}
Bsrcb   srcb  0     V = v(vdd) * v(frac) + 0.005
Rsrcb   srcb  rowb  50
Rloadb  colb  loadb 50
Bloadb  loadb 0     V = v(vdd) * v(frac) - 0.005

.control
shell rm -f mc_points.txt

* 10% to 90% of vdd in steps of a tenth, each point started from the one before: a separate operating
* point at each level failed to converge within minutes for some samples at ss_hot, and the sweep
* gives the same figures to six digits where both converge
dc vfrac 0.1 0.9 0.1

* 10%, 50% and 90% of vdd are points 0, 4 and 8 of the sweep
let pick = vector(3) * 4
let vs_a = vector(3)
let vr_a = vector(3)
let vc_a = vector(3)
let vm_a = vector(3)
let vd_a = vector(3)
let vs_b = vector(3)
let vr_b = vector(3)
let vc_b = vector(3)
let vm_b = vector(3)
let vd_b = vector(3)
let n = 0
while n < 3
  let k = pick[n]
  let vs_a[n] = v(srca)[k]
  let vr_a[n] = v(rowa)[k]
  let vc_a[n] = v(cola)[k]
  let vm_a[n] = v(xa.mid)[k]
  let vd_a[n] = v(xa.drv1)[k]
  let vs_b[n] = v(srcb)[k]
  let vr_b[n] = v(rowb)[k]
  let vc_b[n] = v(colb)[k]
  let vm_b[n] = v(xb.mid)[k]
  let vd_b[n] = v(xb.drv1)[k]
  let n = n + 1
end

* the three levels in a plot of their own, so that wrdata writes three rows
setplot new
let level_index = vector(3)
setscale level_index
let vs_a = dc1.vs_a
let vr_a = dc1.vr_a
let vc_a = dc1.vc_a
let vm_a = dc1.vm_a
let vd_a = dc1.vd_a
let vs_b = dc1.vs_b
let vr_b = dc1.vr_b
let vc_b = dc1.vc_b
let vm_b = dc1.vm_b
let vd_b = dc1.vd_b
let ron_a = (vr_a - vc_a) / ((vs_a - vr_a) / 50)
let ron_b = (vr_b - vc_b) / ((vs_b - vr_b) / 50)
let pair = (ron_a - ron_b) / ((ron_a + ron_b) / 2) * 100
wrdata mc_points.txt vs_a vr_a vc_a vm_a vd_a vs_b vr_b vc_b vm_b vd_b

* figures, percent of the pair's mean Ron
let pair_mismatch_10_pct = pair[0]
let pair_mismatch_pct = pair[1]
let pair_mismatch_90_pct = pair[2]
print pair_mismatch_10_pct pair_mismatch_pct pair_mismatch_90_pct
.endc
.end
