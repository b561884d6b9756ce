* mc: Ron of two switch cells side by side, one mismatch sample

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell twice as Xa and Xb, the kit's junctions
* of the isolated wells of each, and the bias current ibias. Each cell has
* its own driver, ibias source and 50 ohm source and load; the bench drives
* only en, the supplies, ibias and the ports. The three levels are three
* operating points of one loaded circuit, so they share one draw of the
* sample's mismatch.
.include bench.spice

* the level as a part of vdd, set before each operating point below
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

* the three levels' node voltages, gathered outside the plots of the operating points
let got_vs_a = vector(3)
let got_vr_a = vector(3)
let got_vc_a = vector(3)
let got_vm_a = vector(3)
let got_vd_a = vector(3)
let got_vs_b = vector(3)
let got_vr_b = vector(3)
let got_vc_b = vector(3)
let got_vm_b = vector(3)
let got_vd_b = vector(3)

* the series resistance of the kit's well junctions, as bench.spice sets it
foreach mod $wells_rs
  altermod $mod rs = $wells_rs_value
end

* 10%, 50% and 90% of vdd
let part = vector(3)
let part[0] = 0.1
let part[1] = 0.5
let part[2] = 0.9
let n = 0
while n < 3
  let f = part[n]
  alter vfrac dc = $&f
  op
  let got_vs_a[n] = v(srca)
  let got_vr_a[n] = v(rowa)
  let got_vc_a[n] = v(cola)
  let got_vm_a[n] = v(xa.mid)
  let got_vd_a[n] = v(xa.drv1)
  let got_vs_b[n] = v(srcb)
  let got_vr_b[n] = v(rowb)
  let got_vc_b[n] = v(colb)
  let got_vm_b[n] = v(xb.mid)
  let got_vd_b[n] = v(xb.drv1)
  let n = n + 1
end

* the three levels in a plot of their own, under new names, so that wrdata writes three rows
setplot new
let level_index = vector(3)
setscale level_index
let vs_a = got_vs_a
let vr_a = got_vr_a
let vc_a = got_vc_a
let vm_a = got_vm_a
let vd_a = got_vd_a
let vs_b = got_vs_b
let vr_b = got_vr_b
let vc_b = got_vc_b
let vm_b = got_vm_b
let vd_b = got_vd_b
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
