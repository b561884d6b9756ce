* loop_sweep: the follower's loop gain over the range on the extracted switch cell

* benches/run.py writes sweep.spice into each run's folder: the corner's
* models, the opened switch cell of the loop bench as copy a with its kit
* junctions, ibias, and the least gain of the nine levels of loop.sp as
* level_gain_min. The loop gain is taken at 1 Hz at 33 levels from 10% to
* 90% of vdd, and the tail currents mark where the input pairs hand over.
.include sweep.spice

.param fine  = 0
.param at    = {vdd * (0.1 + 0.8 * fine / 32)}

Vvdd   vdd  0    {vdd}
Vvhv   vhv  0    {vhv}
Vss    vss  0    0
Ven    en   0    {vdd}

Iiba   0     iba   {ibias}
Vsrca  srca  0     dc {at}
Rsrca  srca  rowa  50
Rloada cola  loada 50
Vloada loada 0     {at}
Vinja  fba   ca    dc 0 ac 1
Vtpa   tailpa tpa  0
Vtna   tailna tna  0

.control
set appendwrite
shell rm -f sweep_op.txt sweep_ac.txt
let sweep_gain = vector(33)
let tail_p = vector(33)
let tail_n = vector(33)
let k = 0
while k < 33
  alterparam fine = $&k
  reset
  op
  let tail_p[k] = abs(i(vtpa))
  let tail_n[k] = abs(i(vtna))
  wrdata sweep_op.txt v(mida) i(vtpa) i(vtna)
  ac lin 1 1 1
  wrdata sweep_ac.txt v(ca) v(fba)
  let t = -v(ca) / v(fba)
  let sweep_gain[k] = db(t)
  let k = k + 1
end

* hand-over: either tail between 5% and 95% of its largest current
let top_p = vecmax(tail_p)
let top_n = vecmax(tail_n)
let handover_gain_db = 1e9
let handover_points = 0
let k = 0
while k < 33
  let fp = tail_p[k] / top_p
  let fn = tail_n[k] / top_n
  if ((fp > 0.05) & (fp < 0.95)) | ((fn > 0.05) & (fn < 0.95))
    let handover_points = handover_points + 1
    if sweep_gain[k] < handover_gain_db
      let handover_gain_db = sweep_gain[k]
    end
  end
  let k = k + 1
end

* figures
let loop_gain_db = vecmin(sweep_gain)
if level_gain_min < loop_gain_db
  let loop_gain_db = level_gain_min
end
print loop_gain_db handover_gain_db handover_points
.endc
.end
