* driver_drive: supply current of an ON and an OFF switch cell

* grats.driver_benches writes driver_bench.spice into each run's folder. It
* holds the point's models, temperature and supplies (vdd, vhv, ibias), the
* switch cell and the junction capacitance of its two isolated wells (cell_wells).
.include driver_bench.spice

.param step  = 1
.param level = {vdd * step / 10}
.param state = 1

Vvdd   vdd  0    {vdd}
Vvhv   vhv  0    {vhv}
Ven    en   0    {vdd * state}
Iibias 0    ibias {ibias}
Vsrc   src  0    {level + 0.005}
Rsrc   src  row  50
Rload  col  load 50
Vload  load 0    {level - 0.005}

Xdut   row col en vdd vhv 0 ibias switch_cell
Xwells xdut.mid xdut.xdriver.c vdd 0 cell_wells

.control
* ON cell at nine levels, then the OFF cell at the lowest, middle and top level
let k = 0
while k < 9
  let s = k + 1
  alterparam state = 1
  alterparam step = $&s
  reset
  op
  let on_vhv_a = -i(vvhv)
  let on_vdd_a = -i(vvdd)
  print on_vhv_a on_vdd_a
  let k = k + 1
end
foreach s 1 5 9
  alterparam state = 0
  alterparam step = $s
  reset
  op
  let off_vhv_a = -i(vvhv)
  let off_vdd_a = -i(vvdd)
  let off_drv1_v = v(xdut.drv1)
  print off_vhv_a off_vdd_a off_drv1_v
end
.endc
.end
