* drive: vhv and ibias current of the switch cell, ON and OFF

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell as Xdut, the kit's junctions of its
* isolated wells and the bias current ibias. The ON cell is run at nine
* signal levels with the 50 ohm source and load of the ron bench, the OFF
* cell at the same levels.
.include bench.spice

* gmin down from 1 pS, because across each of the extracted devices' junctions
* it would pass about 90% of the OFF cell's current at tt
.option gmin=1e-15

.param on    = 1
.param step  = 1
.param level = {vdd * step / 10}

Vvdd   vdd  0     {vdd}
Vvhv   vhv  0     {vhv}
Vss    vss  0     0
Ven    en   0     {on * vdd}
Iibias 0    ib    {ibias}
Vib    ib   ibias 0
Vsrc   src  0     {level + 0.005}
Rsrc   src  row   50
Rload  col  load  50
Vload  load 0     {level - 0.005}

.control
set appendwrite
shell rm -f drive_on.txt drive_off.txt
let supply_on = vector(9)
let supply_off = vector(9)

* ON, then OFF, at nine levels
let k = 0
while k < 9
  let s = k + 1
  alterparam step = $&s
  alterparam on = 1
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  op
  let supply_on[k] = -i(vvhv) + i(vib)
  wrdata drive_on.txt -i(vvhv) i(vib)
  alterparam on = 0
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  op
  let supply_off[k] = -i(vvhv)
  wrdata drive_off.txt -i(vvhv)
  let k = k + 1
end

* figures, uA ON and nA OFF; the ibias that Vib carries counts with the ON current
let idrv_ua = vecmax(supply_on) * 1e6
let ioff_na = vecmax(supply_off) * 1e9
print idrv_ua ioff_na
.endc
.end
