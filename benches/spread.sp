* spread: follower offset and V_LS of the switch cell, one mismatch sample

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell as Xdut, the kit's junctions of its
* isolated wells and the bias current ibias. The bench drives only en, the
* supplies, ibias and the 50 ohm source and load. mid, node a and node c are
* read inside the cell by their extracted names. A signoff sample keeps its
* mismatch across alterparam and reset, so the three levels share one draw.
.include bench.spice

* KLU takes 8 s against 12 s of the default solver for one sample at tt, with the same figures
* to six digits
.options klu

.param step  = 5
.param level = {vdd * step / 10}

Vvdd   vdd  0     {vdd}
Vvhv   vhv  0     {vhv}
Vss    vss  0     0
Ven    en   0     {vdd}
Iibias 0    ibias {ibias}
Vsrc   src  0     {level + 0.005}
Rsrc   src  row   50
Rload  col  load  50
Vload  load 0     {level - 0.005}

.control
set appendwrite
shell rm -f spread_points.txt
let offset = vector(3)
let shift = vector(3)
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
  let offset[k] = (v(xdut.xdriver_c) - v(xdut.mid)) * 1000
  let shift[k] = (v(xdut.xdriver_a) - v(xdut.xdriver_c)) * 1000
  wrdata spread_points.txt v(src) v(xdut.mid) v(xdut.xdriver_c) v(xdut.xdriver_a)
  let k = k + 1
end

* figures, mV
let offset_10_mv = offset[0]
let offset_mv = offset[1]
let offset_90_mv = offset[2]
let v_ls_10_mv = shift[0]
let v_ls_mv = shift[1]
let v_ls_90_mv = shift[2]
print offset_10_mv offset_mv offset_90_mv v_ls_10_mv v_ls_mv v_ls_90_mv
.endc
.end
