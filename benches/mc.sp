* mc: Ron of two switch cells side by side, one mismatch sample

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell twice as Xa and Xb, the kit's junctions
* of the isolated wells of each, and the bias current ibias. Each cell has
* its own driver, ibias source and 50 ohm source and load; the bench drives
* only en, the supplies, ibias and the ports. A signoff sample keeps its
* mismatch across alterparam and reset, so the three levels share one draw.
.include bench.spice

* KLU takes 14 s against 34 s of the default solver for one sample of the pair at tt, with the
* same figures to six digits at tt, ss_hot and ff_cold
.options klu

.param step  = 5
.param level = {vdd * step / 10}

Vvdd    vdd   0     {vdd}
Vvhv    vhv   0     {vhv}
Vss     vss   0     0
Ven     en    0     {vdd}

Iibiasa 0     iba   {ibias}
Vsrca   srca  0     {level + 0.005}
Rsrca   srca  rowa  50
Rloada  cola  loada 50
Vloada  loada 0     {level - 0.005}

Iibiasb 0     ibb   {ibias}
Vsrcb   srcb  0     {level + 0.005}
Rsrcb   srcb  rowb  50
Rloadb  colb  loadb 50
Vloadb  loadb 0     {level - 0.005}

.control
set appendwrite
shell rm -f mc_points.txt
let ron_a = vector(3)
let ron_b = vector(3)
let pair = vector(3)
let steps = vector(3)
let steps[0] = 1
let steps[1] = 5
let steps[2] = 9

* 10%, 50% and 90% of vdd
let k = 0
while k < 3
  let s = steps[k]
  alterparam step = $&s
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  op
  let ron_a[k] = (v(rowa) - v(cola)) / ((v(srca) - v(rowa)) / 50)
  let ron_b[k] = (v(rowb) - v(colb)) / ((v(srcb) - v(rowb)) / 50)
  let pair[k] = (ron_a[k] - ron_b[k]) / ((ron_a[k] + ron_b[k]) / 2) * 100
  wrdata mc_points.txt v(srca) v(rowa) v(cola) v(xa.mid) v(xa.drv1) v(srcb) v(rowb) v(colb) v(xb.mid) v(xb.drv1)
  let k = k + 1
end

* figures, percent of the pair's mean Ron
let pair_mismatch_10_pct = pair[0]
let pair_mismatch_pct = pair[1]
let pair_mismatch_90_pct = pair[2]
print pair_mismatch_10_pct pair_mismatch_pct pair_mismatch_90_pct
.endc
.end
