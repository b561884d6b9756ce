* loop_sweep: the follower's loop gain in the hand-over on the extracted switch cell

* benches/run.py writes sweep.spice into each run's folder: the corner's
* models, the opened switch cell of the loop bench as copy a with its kit
* junctions, ibias, vdd as a vector and the least gain of the nine levels of
* loop.sp as level_gain_min. A DC sweep over 33 levels from 10% to 90% of vdd
* gives the tail currents, and the loop gain is taken at 1 Hz at every level
* where either tail carries between 5% and 95% of its largest current.
.include sweep.spice

* KLU takes a third of the time of the default solver
.options klu

Vvdd   vdd  0    {vdd}
Vvhv   vhv  0    {vhv}
Vss    vss  0    0
Ven    en   0    {vdd}

Iiba   0     iba   {ibias}
Vsrca  srca  0     dc {vdd / 2}
Rsrca  srca  rowa  50
Rloada cola  loada 50
Eloada loada 0     srca 0 1
Vinja  fba   ca    dc 0 ac 1
Vtpa   tailpa tpa  0
Vtna   tailna tna  0

.control
set appendwrite
shell rm -f sweep_op.txt sweep_ac.txt
let found = vector(2)
let found[0] = 1e9
let found[1] = 0

* tails over the range
let low = 0.1 * vdd_v
let high = 0.9 * vdd_v
let pitch = 0.8 * vdd_v / 32
foreach mod $wells_rs
  altermod $mod rs = $wells_rs_value
end
dc vsrca $&low $&high $&pitch
wrdata sweep_op.txt v(mida) i(vtpa) i(vtna)
let share_p = abs(i(vtpa)) / vecmax(abs(i(vtpa)))
let share_n = abs(i(vtna)) / vecmax(abs(i(vtna)))
setplot const
let fp = dc1.share_p
let fn = dc1.share_n

* loop gain at 1 Hz in the hand-over
let k = 0
while k < 33
  if ((fp[k] > 0.05) & (fp[k] < 0.95)) | ((fn[k] > 0.05) & (fn[k] < 0.95))
    let at = low + k * pitch
    alter vsrca dc = $&at
    ac lin 1 1 1
    wrdata sweep_ac.txt v(ca) v(fba)
    let t = -v(ca) / v(fba)
    let gain_now = db(t)
    let found[1] = found[1] + 1
    if gain_now < found[0]
      let found[0] = gain_now
    end
  end
  let k = k + 1
end

* figures
let handover_gain_db = found[0]
let handover_points = found[1]
let loop_gain_db = level_gain_min
if handover_gain_db < loop_gain_db
  let loop_gain_db = handover_gain_db
end
print loop_gain_db handover_gain_db handover_points
.endc
.end
