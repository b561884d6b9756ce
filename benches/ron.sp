* ron: T-switch Ron, flatness and H4 stress over the signal range

* benches/run.py writes bench.spice into each run's folder. It holds the
* corner's models and the extracted cell as Xdut, the kit's junctions of the
* cell's isolated well as Xwells, and the corner's drive parameters vls, vos
* and vsd.
.include bench.spice

.param step  = 1
.param level = {vdd * step / 10}

Vvdd   vdd  0    {vdd}
Vss    vss  0    0
Vsrc   src  0    {level + 0.005}
Rsrc   src  row  50
Rload  col  load 50
Vload  load 0    {level - 0.005}
Vdrv2  drv2 0    0

* drv1 as the driver sets it: the level shift, cut where node a meets the
* compliance of the I_LS source, less the follower offset
Bdrv1  drv1 0    v = v(mid) + min(vls, vhv - v(mid) - vos - vsd) - vos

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
  let over[k] = v(drv1) - v(mid)
  let ends[0] = v(row)
  let ends[1] = v(mid)
  let ends[2] = v(col)
  let stress[k] = v(drv1) - vecmin(ends)
  wrdata ron_points.txt v(src) v(row) v(col) v(mid) v(drv1)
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
