* ac: T-switch S-parameters, isolation, bandwidth and H4 stress

* benches/run.py writes bench.spice into each run's folder. It holds the
* corner's models and the extracted cell as Xdut, the kit's junctions of the
* cell's isolated well as Xwells, and the corner's drive parameters vls, vos
* and vsd.
.include bench.spice

.param on     = 1
.param drive1 = 1
.param drive2 = 0

Vvdd   vdd  0    {vdd}
Vss    vss  0    0
Vport1 p1   0    dc {vdd / 2} ac {drive1}
Rport1 p1   row  50
Vport2 p2   0    dc {vdd / 2} ac {drive2}
Rport2 p2   col  50
Vdrv2  drv2 0    {(1 - on) * vdd}

* drv1 as the driver sets it when ON: the level shift, cut where node a meets
* the compliance of the I_LS source, less the follower offset
Bdrv1  drv1 0    v = on * (v(mid) + min(vls, vhv - v(mid) - vos - vsd) - vos)

.control
shell rm -f ac_op.txt ac_on_1.txt ac_on_2.txt ac_off_1.txt ac_off_2.txt
let bw = vector(2)
let bound = vector(2)
let iso = vector(2)
let middle = vector(2)
let ends = vector(3)

* ON, each port driven in turn
let p = 1
while p < 3
  alterparam on = 1
  if p = 1
    alterparam drive1 = 1
    alterparam drive2 = 0
  else
    alterparam drive1 = 0
    alterparam drive2 = 1
  end
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  ac dec 20 1e6 50e9
  if p = 1
    wrdata ac_on_1.txt v(row) v(col) v(mid)
    let g = db(2 * v(col))
  else
    wrdata ac_on_2.txt v(row) v(col) v(mid)
    let g = db(2 * v(row))
  end
  let f = real(frequency)
  let n = length(g)
  let target = g[0] - 3
  let found = 0
  let i = 1
  while i < n
    if found = 0
      if g[i] < target
        let found = i
      end
    end
    let i = i + 1
  end
  if found > 0
    let j = found - 1
    let lf = log10(f[j]) + (target - g[j]) / (g[found] - g[j]) * (log10(f[found]) - log10(f[j]))
    let bw[p - 1] = 10^lf / 1e6
    let bound[p - 1] = 0
  else
    let bw[p - 1] = f[n - 1] / 1e6
    let bound[p - 1] = 1
  end
  let p = p + 1
end

* OFF, each port driven in turn
let p = 1
while p < 3
  alterparam on = 0
  if p = 1
    alterparam drive1 = 1
    alterparam drive2 = 0
  else
    alterparam drive1 = 0
    alterparam drive2 = 1
  end
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  ac dec 20 1e6 50e9
  if p = 1
    wrdata ac_off_1.txt v(row) v(col) v(mid)
    meas ac through find vdb(col) at=100e6
    meas ac row_level find vdb(row) at=100e6
    meas ac mid_level find vdb(mid) at=100e6
    let middle[0] = row_level - mid_level
  else
    wrdata ac_off_2.txt v(row) v(col) v(mid)
    meas ac through find vdb(row) at=100e6
  end
  let iso[p - 1] = -(through + 20 * log10(2))
  let p = p + 1
end

* figures
let isolation_db = vecmin(iso)
let isolation_mid_db = middle[0]
let bw_mhz = bw[0]
let bw_lower_bound = bound[0]
if bw[1] < bw[0]
  let bw_mhz = bw[1]
  let bw_lower_bound = bound[1]
end
print isolation_db isolation_mid_db bw_mhz bw_lower_bound

* operating point of the ON cell
alterparam on = 1
reset
foreach mod $wells_rs
  altermod $mod rs = $wells_rs_value
end
op
wrdata ac_op.txt v(row) v(col) v(mid) v(drv1)
let ends[0] = v(row)
let ends[1] = v(mid)
let ends[2] = v(col)
let stress_v = v(drv1) - vecmin(ends)
print stress_v
.endc
.end
