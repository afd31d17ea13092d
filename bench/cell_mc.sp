* bitcell read margin and retention at 1.62 V
.param stored = 1
.param write = 1
.param level_a = {vdd}
.param level_b = 0.2
.param t_ramp = 2u
.param t_edge = 1u
.param q_start = 0
.param qb_start = 0
.param t_write = 0.1u

* array supply from the regulator: level_a, then a ramp to level_b at t_ramp
vvarr varr_s 0 pwl(0 {level_a} {t_ramp} {level_a} {t_ramp + t_edge} {level_b} 1 {level_b})
rvarr varr_s varr 100

* write at VDD, then the grading bias (wordline low, bitlines at VSS)
vwl wl_s 0 pwl(0 0 {t_write} 0 {t_write + 0.2n} {write * vdd} {t_write + 0.3u} {write * vdd} {t_write + 0.3u + 0.2n} 0)
rwl wl_s wl 1k
vbl bl_s 0 pwl(0 {write * stored * vdd} {t_write + 0.4u} {write * stored * vdd} {t_write + 0.4u + 0.2n} 0)
rbl bl_s bl 100
vblb blb_s 0 pwl(0 {write * (1 - stored) * vdd} {t_write + 0.4u} {write * (1 - stored) * vdd} {t_write + 0.4u + 0.2n} 0)
rblb blb_s blb 100

* storage node forcing, open unless a sweep needs it
vforce_q force_q 0 0
rforce_q force_q q 1e20
vforce_qb force_qb 0 0
rforce_qb force_qb qb 1e20

xcell bl blb wl q qb varr 0 bitcell

* the macro run's settle and hold at this temperature
.include hold.spice
bhold hold_time 0 v = temper < room ? exp(ln(hold_cold) + (temper - cold) / (room - cold) * (ln(hold_room) - ln(hold_cold)))
+ : exp(ln(hold_room) + (temper - room) / (hot - room) * (ln(hold_hot) - ln(hold_room)))
rhold hold_time 0 1meg

* Leakage at -40 C is a few fA, so the default gmin of 1 pS across every junction would hold the storage
* nodes near mid-supply and fake a retention voltage near 400 mV.
.option gmin=1e-16
.ic v(q)={q_start} v(qb)={qb_start}

.control
set num_threads=1
set wr_singlescale
save v(q) v(qb) v(varr_s) v(hold_time)
op
let level = v(varr_s)
set vdd_level = "$&level"
let dwell = v(hold_time)
set dwell = "$&dwell"
let top = level + 0.05
set vdd_top = "$&top"
destroy all

* read butterfly, wordline and bitlines at VDD
alter vwl dc = $vdd_level
alter vbl dc = $vdd_level
alter vblb dc = $vdd_level
alter rforce_q = 1e-3
dc vforce_q -0.05 $vdd_top 0.005
wrdata read_force_q.dat v(q) v(qb) v(varr_s)
alter rforce_q = 1e20
alter rforce_qb = 1e-3
dc vforce_qb -0.05 $vdd_top 0.005
wrdata read_force_qb.dat v(q) v(qb) v(varr_s)
alter rforce_qb = 1e20

* hold butterflies over VARR, grading bias
* The stable points and lobes of a hold butterfly lie between VSS and VARR, so each sweep runs only 10 mV
* past them. It starts on the grid of a sweep from -50 mV (hold_bounds.awk) to keep the figures of that sweep.
alter vwl dc = 0
alter vbl dc = 0
alter vblb dc = 0
set appendwrite
setplot const
let level = 0.02
while level le 0.5
  set level = "$&level"
  let step = level / 60
  set step = "$&step"
  let top = level + 0.01
  set top = "$&top"
  shell awk -v step=$step -v out=hold_bounds.ngs -f $ROOT/bench/hold_bounds.awk
  source hold_bounds.ngs
  alter vvarr dc = $level
  alter rforce_q = 1e-3
  dc vforce_q $bottom $top $step
  wrdata hold_force_q.dat v(q) v(qb) v(varr_s)
  alter rforce_q = 1e20
  alter rforce_qb = 1e-3
  dc vforce_qb $bottom $top $step
  wrdata hold_force_qb.dat v(q) v(qb) v(varr_s)
  alter rforce_qb = 1e20
  destroy all
  setplot const
  let level = level + 0.02
end
unset appendwrite

* codes of the check trials, from the DC retention voltage of the sweeps above
shell python3 $ROOT/bench/butterfly.py --codes .
source above_codes.ngs

* Short-hold retention. Each value first gets one check trial two codes above the DC retention code, where it
* must be kept. A loss there is an error of the trial or its restore, which butterfly.py counts as
* lost_above_drv. The trial's outcome then bounds a bisection for the highest code at which the value reads
* back inverted, which is only an estimate because it assumes the outcome is monotonic in code.
* Each trial runs in three pieces joined by .ic, because the VARR edges need steps of 2 ns and the hold
* does not. One long run at 20 ns steps flips some cells during the restore that finer steps keep.
* The trials run at far tighter tolerances than the sweeps, because the storage nodes leak a few fA
* at -40 C and the restore resolves a cell left a few mV from balance. The sweeps keep the default abstol and reltol,
* since at these values they run slower and a hold sweep can settle on a false point. Note that reset
* drops any option and save set here, so each piece sets them again.
* the first piece already holds 1.4 us of the settle
let at_code = $dwell - 1.4e-6
set at_code = "$&at_code"
let at_step = at_code / 200
set at_step = "$&at_step"
let value = 0
while value lt 2
  set value = "$&value"
  let sign = 2 * value - 1
  set sign = "$&sign"
  let q_write = value * $vdd_level
  set q_write = "$&q_write"
  let qb_write = (1 - value) * $vdd_level
  set qb_write = "$&qb_write"
  if value = 0
    let above = $above_code0
  else
    let above = $above_code1
  end
  let lost = -1
  let kept = 64
  let trials = 0
  while (trials = 0) or (kept - lost gt 1)
    if trials = 0
      let mid = above
    else
      let mid = floor((lost + kept) / 2)
    end
    let code_level = mid * 0.4 / 64
    set code_level = "$&code_level"

    * write, then VARR down to the code
    alterparam write = 1
    alterparam stored = $value
    alterparam q_start = $q_write
    alterparam qb_start = $qb_write
    alterparam level_a = $vdd_level
    alterparam level_b = $code_level
    alterparam t_ramp = 0.6u
    reset
    save v(q) v(qb)
    option gmin=1e-16 abstol=1e-16 reltol=1e-4
    tran 2n 2u 0 2n
    let last = length(v(q)) - 1
    let q_now = v(q)[last]
    set q_now = "$&q_now"
    let qb_now = v(qb)[last]
    set qb_now = "$&qb_now"
    destroy all

    * rest of the settling time and the hold
    alterparam write = 0
    alterparam q_start = $q_now
    alterparam qb_start = $qb_now
    alterparam level_a = $code_level
    reset
    save v(q) v(qb)
    option gmin=1e-16 abstol=1e-16 reltol=1e-4
    tran $at_step $at_code 0 $at_step
    let last = length(v(q)) - 1
    let q_now = v(q)[last]
    set q_now = "$&q_now"
    let qb_now = v(qb)[last]
    set qb_now = "$&qb_now"
    destroy all

    * VARR back to VDD
    alterparam q_start = $q_now
    alterparam qb_start = $qb_now
    alterparam level_b = $vdd_level
    alterparam t_ramp = 0.05u
    alterparam t_edge = 0.5u
    reset
    save v(q) v(qb)
    * At the default trtol a cell near balance still settles either way by solver error.
    option gmin=1e-16 abstol=1e-16 reltol=1e-4 trtol=1
    tran 2n 1u 0 2n
    let last = length(v(q)) - 1
    let flip_now = (v(q)[last] - v(qb)[last]) * $sign lt 0
    set flip_now = "$&flip_now"
    destroy all
    alterparam t_edge = 1u

    setplot const
    if trials = 0
      set above = "$&above"
      if value = 0
        echo $value $above $flip_now > above.dat
      else
        echo $value $above $flip_now >> above.dat
      end
    end
    if $flip_now
      if mid lt 64
        let lost = mid
      end
    else
      if mid lt kept
        let kept = mid
      end
    end
    let trials = trials + 1
  end
  let hold_mv = 6.25 * (lost + (lost lt 0))
  if value = 0
    echo "hold0_est_mv = $&hold_mv"
  else
    echo "hold1_est_mv = $&hold_mv"
  end
  let value = value + 1
end
* CPU time of this run, for the record of bench times at typical
rusage time
.endc
.end
