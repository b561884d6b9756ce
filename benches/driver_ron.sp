* driver_ron: Ron, flatness, node a and V_LS of the switch cell on its own driver

* grats.driver_benches writes driver_bench.spice into each run's folder. It
* holds the point's models, temperature and supplies (vdd, vhv, ibias), the
* switch cell and the junction capacitance of its two isolated wells (cell_wells).
* The bench drives only en, the supplies, ibias and the 50 ohm source and
* load; drv1 comes from the driver.
.include driver_bench.spice

.param step  = 1
.param level = {vdd * step / 10}

Vvdd   vdd  0    {vdd}
Vvhv   vhv  0    {vhv}
Ven    en   0    {vdd}
Iibias 0    ibias {ibias}
Vsrc   src  0    {level + 0.005}
Rsrc   src  row  50
Rload  col  load 50
Vload  load 0    {level - 0.005}

Xdut   row col en vdd vhv 0 ibias switch_cell
Xwells xdut.mid xdut.xdriver.c vdd 0 cell_wells

.control
let k = 0
while k < 9
  let s = k + 1
  alterparam step = $&s
  reset
  op
  let ron_ohm = (v(row) - v(col)) / ((v(src) - v(row)) / 50)
  let node_a_v = v(xdut.xdriver.a)
  let v_ls_v = v(xdut.xdriver.a) - v(xdut.xdriver.c)
  let drive_v = v(xdut.drv1) - v(xdut.mid)
  let src_v = v(src)
  let row_v = v(row)
  let col_v = v(col)
  let mid_v = v(xdut.mid)
  let drv1_v = v(xdut.drv1)
  print ron_ohm node_a_v v_ls_v drive_v src_v row_v col_v mid_v drv1_v
  let k = k + 1
end
.endc
.end
