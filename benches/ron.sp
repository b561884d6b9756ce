* ron: T-switch Ron and flatness over the signal range

* drv1 follows mid with a fixed offset until the driver exists; the 1.2 V
* SG13G2 rail (vdd under 1.5 V) gets 1.1 V, under its 1.32 V oxide limit
.param vls   = {vdd < 1.5 ? 1.1 : 1.3}
.param step  = 1
.param level = {vdd * step / 10}

Xdut   row  col  mid  drv1 drv2 vss tswitch
Vss    vss  0    0
Vsrc   src  0    {level + 0.005}
Rsrc   src  row  50
Rload  col  load 50
Vload  load 0    {level - 0.005}
Bdrv1  drv1 0    v = v(mid) + vls
Vdrv2  drv2 0    0

.control
set appendwrite
shell rm -f ron_points.txt
let ron = vector(9)
let over = vector(9)

* nine levels, 10% to 90% of vdd
let k = 0
while k < 9
  let s = k + 1
  alterparam step = $&s
  reset
  op
  let ron[k] = (v(row) - v(col)) / ((v(src) - v(row)) / 50)
  let over[k] = v(drv1) - v(mid)
  wrdata ron_points.txt v(src) v(row) v(col) v(mid) v(drv1)
  let k = k + 1
end

* figures
let ron_max_ohm = vecmax(ron)
let flatness_pct = (vecmax(ron) - vecmin(ron)) / vecmin(ron) * 100
let state_ok = 0
if vecmin(over) > 0.5
  let state_ok = 1
end
print ron_max_ohm flatness_pct state_ok
.endc
.end
