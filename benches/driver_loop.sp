* driver_loop: follower loop gain, phase margin and crossover on the switch cell

* grats.driver_benches writes driver_bench.spice into each run's folder. It
* holds the point's models, temperature and supplies (vdd, vhv, ibias), the
* T-switch, the driver with its follower's inverting input on port fb, and
* the junction capacitance of both isolated wells (cell_wells).
.include driver_bench.spice

.param infine = 0
.param step   = 1
.param fine   = 0
.param level  = {vdd * step / 10}
.param sweep  = {vdd * (0.1 + 0.8 * fine / 64)}
.param at     = {level * (1 - infine) + sweep * infine}

Vvdd   vdd  0    {vdd}
Vvhv   vhv  0    {vhv}
Ven    en   0    {vdd}

* Three copies of the cell at the same level. In copy a the loop is opened by
* a series source between the output c and the inverting input fb, which
* carries gates only. Copy b takes a current into fb instead, so that with
* copy a it gives Tian's loop gain, which holds for any loading of fb. Copy c
* stays closed and is driven at mid, for the error 1 / (1 + T).
Iiba   0     iba   {ibias}
Vsrca  srca  0     dc {at}
Rsrca  srca  rowa  50
Rloada cola  loada 50
Vloada loada 0     {at}
Xswa   rowa cola mida drv1a drv2a 0 vdd tswitch
Xdrva  en mida drv1a drv2a vdd vhv 0 iba ca fba driver_open
Vinja  fba   ca    dc 0 ac 1
Xwa    mida ca vdd 0 cell_wells

Iibb   0     ibb   {ibias}
Vsrcb  srcb  0     dc {at}
Rsrcb  srcb  rowb  50
Rloadb colb  loadb 50
Vloadb loadb 0     {at}
Xswb   rowb colb midb drv1b drv2b 0 vdd tswitch
Xdrvb  en midb drv1b drv2b vdd vhv 0 ibb cb fbb driver_open
Vinjb  fbb   cb    dc 0
Iinjb  0     fbb   dc 0 ac 1
Xwb    midb cb vdd 0 cell_wells

Iibc   0     ibc   {ibias}
Vsrcc  srcc  0     dc {at} ac 1
Rsrcc  srcc  rowc  50
Rloadc colc  loadc 50
Vloadc loadc 0     {at}
Xswc   rowc colc midc drv1c drv2c 0 vdd tswitch
Xdrvc  en midc drv1c drv2c vdd vhv 0 ibc cc fbc driver_open
Vinjc  fbc   cc    dc 0
Xwc    midc cc vdd 0 cell_wells

.control
* nine levels, 10% to 90% of vdd
let k = 0
while k < 9
  let s = k + 1
  alterparam infine = 0
  alterparam step = $&s
  reset
  op
  let level_v = v(mida)
  let offset_v = v(ca) - v(mida)

  * saturation margin, |vds| - |vdsat|, of the worst device of each input pair and its tail
  let pair_p_sat_v = min((abs(@m.xdrva.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdrva.xmtp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])), min((abs(@m.xdrva.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdrva.xmpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])), (abs(@m.xdrva.xmpm.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdrva.xmpm.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))))
  let pair_n_sat_v = min((abs(@m.xdrva.xmtn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdrva.xmtn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])), min((abs(@m.xdrva.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdrva.xmnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])), (abs(@m.xdrva.xmnm.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdrva.xmnm.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))))
  print level_v offset_v pair_p_sat_v pair_n_sat_v
  ac dec 20 0.01 1e9

  * opened by voltage injection
  let t = -v(ca) / v(fba)
  let tdb = db(t)
  let tph = 180 * cph(t) / pi
  meas ac m_tlow find tdb at=1
  meas ac m_tcross when tdb=0
  meas ac m_tphase find tph when tdb=0
  let decade = m_tcross / 10
  set decade = "$&decade"
  meas ac m_tdecade find tdb at=$decade

  * Tian: voltage injection in copy a, current injection in copy b
  let tian = -1 / (1 - 1 / (2 * (i(vinja) * v(fbb) - v(fba) * i(vinjb)) + v(fba) + i(vinjb)))
  let tiandb = db(tian)
  let tianph = 180 * cph(tian) / pi
  meas ac m_ncross when tiandb=0
  meas ac m_nphase find tianph when tiandb=0

  * closed: the error 1 - H against 1 / (1 + T) a decade below the crossover
  let miss = 1 - v(cc) / v(midc)
  let missdb = db(miss)
  let predicted = db(1 / (1 + t))
  meas ac m_closed find missdb at=$decade
  meas ac m_predicted find predicted at=$decade

  let loop_gain_db = m_tlow
  let unity_hz = m_tcross
  let phase_margin_deg = 180 + m_tphase
  let tian_unity_hz = m_ncross
  let tian_margin_deg = 180 + m_nphase
  let closed_miss_db = m_closed
  let predicted_miss_db = m_predicted
  print loop_gain_db unity_hz phase_margin_deg tian_unity_hz tian_margin_deg closed_miss_db predicted_miss_db
  let k = k + 1
end

* fine sweep of the loop gain at 1 Hz over the range, hand-over included
let k = 0
while k < 65
  alterparam infine = 1
  alterparam fine = $&k
  reset
  op
  let sweep_level_v = v(mida)
  let sweep_tail_p_a = @m.xdrva.xmtp.msky130_fd_pr__pfet_g5v0d10v5[id]
  let sweep_tail_n_a = @m.xdrva.xmtn.msky130_fd_pr__nfet_g5v0d10v5[id]
  print sweep_level_v sweep_tail_p_a sweep_tail_n_a
  ac lin 1 1 1
  let t = -v(ca) / v(fba)
  let sweep_gain_db = db(t)
  print sweep_gain_db
  let k = k + 1
end
.endc
.end
