* loop: the follower's loop gain and phase margin on the extracted switch cell

* benches/run.py writes bench.spice into each run's folder: the corner's
* models, the extracted switch cell, its copy with the follower's loop opened
* (switch_cell_open), the kit's junctions of the isolated wells of each copy,
* the bias current ibias and three copies of the cell:
*   a  opened: a series source from c to fb, the inverting inputs' gates,
*      which are all that fb carries; 0 V sources read the two tail currents
*   b  opened the same way and fed a current into fb, so that with copy a it
*      gives Tian's loop gain, which holds for any loading at the break
*   c  the extracted cell as it is, closed and driven at mid, for the error
*      1 - H against 1 / (1 + T)
* The opened copies lose only the wiring of c between its node and the
* inputs' gates, a few ohms in front of a few hundred fF. The fine sweep of
* the loop gain runs in loop_sweep.sp on copy a alone.
.include bench.spice

* KLU takes a third of the time of the default solver on the three copies
.options klu

.param step   = 1
.param level  = {vdd * step / 10}
.param at     = {level}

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

Iibb   0     ibb   {ibias}
Vsrcb  srcb  0     dc {at}
Rsrcb  srcb  rowb  50
Rloadb colb  loadb 50
Vloadb loadb 0     {at}
Vinjb  fbb   cb    dc 0
Iinjb  0     fbb   dc 0 ac 1
Vtpb   tailpb tpb  0
Vtnb   tailnb tnb  0

Iibc   0     ibc   {ibias}
Vsrcc  srcc  0     dc {at} ac 1
Rsrcc  srcc  rowc  50
Rloadc colc  loadc 50
Vloadc loadc 0     {at}

.control
set appendwrite
shell rm -f loop_ac.txt
let gain = vector(9)
let margin = vector(9)
let tian_margin = vector(9)
let unity = vector(9)

* nine levels, 10% to 90% of vdd
let k = 0
while k < 9
  let s = k + 1
  alterparam step = $&s
  reset
  foreach mod $wells_rs
    altermod $mod rs = $wells_rs_value
  end
  ac dec 20 1 1e9
  wrdata loop_ac.txt v(ca) v(fba) i(vinja) v(fbb) i(vinjb) v(xc.xdriver_c) v(xc.mid)

  * opened by voltage injection
  let t = -v(ca) / v(fba)
  let tdb = db(t)
  let tph = 180 * cph(t) / pi
  meas ac m_tlow find tdb at=1
  * a loop gain that stays over 0 dB to the end of the sweep claims no margin
  if vecmin(tdb) < 0
    meas ac m_tcross when tdb=0
    meas ac m_tphase find tph when tdb=0
  else
    let m_tcross = 1e9
    let m_tphase = -360
  end
  let decade = m_tcross / 10
  set decade = "$&decade"

  * Tian: voltage injection in copy a, current injection in copy b
  let tian = -1 / (1 - 1 / (2 * (i(vinja) * v(fbb) - v(fba) * i(vinjb)) + v(fba) + i(vinjb)))
  let tiandb = db(tian)
  let tianph = 180 * cph(tian) / pi
  if vecmin(tiandb) < 0
    meas ac m_ncross when tiandb=0
    meas ac m_nphase find tianph when tiandb=0
  else
    let m_ncross = 1e9
    let m_nphase = -360
  end

  * closed: the error 1 - H against 1 / (1 + T) a decade below the crossover
  let miss = 1 - v(xc.xdriver_c) / v(xc.mid)
  let missdb = db(miss)
  let predicted = db(1 / (1 + t))
  meas ac m_closed find missdb at=$decade
  meas ac m_predicted find predicted at=$decade

  let level_gain_db = m_tlow
  let unity_hz = m_tcross
  let level_margin_deg = 180 + m_tphase
  let tian_unity_hz = m_ncross
  let tian_margin_deg = 180 + m_nphase
  let closed_miss_db = m_closed
  let predicted_miss_db = m_predicted
  print level_gain_db unity_hz level_margin_deg tian_unity_hz tian_margin_deg closed_miss_db predicted_miss_db
  let gain[k] = level_gain_db
  let margin[k] = level_margin_deg
  let tian_margin[k] = tian_margin_deg
  let unity[k] = unity_hz
  let k = k + 1
end

* figures; the least gain goes on to the sweep deck
let level_gain_min_db = vecmin(gain)
let phase_margin_deg = vecmin(margin)
if vecmin(tian_margin) < phase_margin_deg
  let phase_margin_deg = vecmin(tian_margin)
end
let unity_max_hz = vecmax(unity)
print level_gain_min_db phase_margin_deg unity_max_hz
.endc
.end
