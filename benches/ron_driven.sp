* ron_driven: Ron and flatness of the switch cell on its own driver

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell as Xdut, the kit's junctions of its
* isolated wells and the bias current ibias. The bench drives only en, the
* supplies, ibias and the 50 ohm source and load. drv1, mid, node a and node c
* are read inside the cell by their extracted names.
.include bench.spice

.param step  = 1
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
shell rm -f ron_points.txt
let ron = vector(9)
let over = vector(9)
let stress = vector(9)
let ends = vector(3)

* nine levels, 10% to 90% of vdd
let k = 0
while k < 9
  let s = k + 1
  alterparam step = $&s
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  op
  let ron[k] = (v(row) - v(col)) / ((v(src) - v(row)) / 50)
  let over[k] = v(xdut.drv1) - v(xdut.mid)
  let ends[0] = v(row)
  let ends[1] = v(xdut.mid)
  let ends[2] = v(col)
  let stress[k] = v(xdut.drv1) - vecmin(ends)
  wrdata ron_points.txt v(src) v(row) v(col) v(xdut.mid) v(xdut.drv1) v(xdut.xdriver_a) v(xdut.xdriver_c)
  let k = k + 1
end

* figures
let ron_max_ohm = vecmax(ron)
let flatness_pct = (vecmax(ron) - vecmin(ron)) / vecmin(ron) * 100
let stress_v = vecmax(stress)
let state_ok = 0
if vecmin(over) > 0.5
  let state_ok = 1
end
print ron_max_ohm flatness_pct state_ok stress_v
.endc
.end
