Qcrit of amber_inv_1 under signoff's mismatch
.include "$ROOT/build/qcrit/replay.spice"
.include "$ROOT/build/mc/sampler.spice"

* copy the pulse, window and Monte Carlo figures for the control block
.csparam au_vdd = {vdd}
.csparam au_delay = {au_td}
.csparam au_rise = {au_tau_r}
.csparam au_fall = {au_tau_f}
.csparam au_stop = {au_td + au_window_amber_inv_1}
.csparam au_span = {au_tau_f - au_tau_r}
.csparam au_mean_a0 = {au_mc_amber_inv_1_y_a0_mean}
.csparam au_sigma_a0 = {au_mc_amber_inv_1_y_a0_sigma}
.csparam au_mean_a1 = {au_mc_amber_inv_1_y_a1_mean}
.csparam au_sigma_a1 = {au_mc_amber_inv_1_y_a1_sigma}

vpwr vpwr 0 {vdd}
vin a 0 0
xdut a 0 0 vpwr vpwr y amber_inv_1
iy y 0 EXP(0 0 {au_td} {au_tau_r} {au_td} {au_tau_f})

.control
set num_threads=1

* Bisect from [0, 60 fC], the spec's qmax of amber_inv_1, which holds every sample, so no
* doubling is needed. The 12 steps end 0.015 fC apart, and that rounding (0.004 fC rms) is
* negligible beside the 0.3 fC spread of Qcrit in state a0.
let au_qmax = 60e-15
let au_steps = 12
let au_qcrit = vector(2)
let au_bad = 0

* bisect state a0, then a1
let au_index = 0
while au_index lt 2

  * set A and the sign of the strike, which sinks charge from Y in a0 and sources it in a1
  let au_level = au_index * au_vdd
  alter vin dc = $&au_level
  let au_held = (1 - au_index) * au_vdd
  let au_sign = 1 - 2 * au_index

  let au_low = 0
  let au_high = au_qmax
  let au_q = au_qmax
  let au_step = -1
  while au_step lt au_steps
    let au_amplitude = au_sign * au_q / au_span
    alter @iy[exp] = [ 0 $&au_amplitude $&au_delay $&au_rise $&au_delay $&au_fall ]

    * Step at the project's 2 ps, so that the normalised mean compares the mismatch and not the step.
    tran 2p $&au_stop 0 2p
    meas tran au_before find v(y) at=$&au_delay
    meas tran au_after find v(y) at=$&au_stop

    * call a flip when Y ends across VDD/2 from its stored level
    let au_flip = 0
    if abs(au_after - au_held) gt au_vdd / 2
      let au_flip = 1
    end

    * check the state and the flip at qmax on the first run
    if au_step lt 0
      if abs(au_before - au_held) gt 0.1 * au_vdd
        echo error: state a$&au_index is not held on Y before the strike
        let au_bad = 1
      end
      if au_flip eq 0
        echo error: state a$&au_index does not flip at qmax
        let au_bad = 1
      end
    else
      if au_flip eq 1
        let au_high = au_q
      else
        let au_low = au_q
      end
    end
    let au_step = au_step + 1
    let au_q = (au_low + au_high) / 2
    destroy all
  end

  let au_qcrit[au_index] = au_q * 1e15
  let au_index = au_index + 1
end

* clear the strike
alter @iy[exp] = [ 0 0 $&au_delay $&au_rise $&au_delay $&au_fall ]

* print raw and normalised Qcrit, or nothing after an error
if au_sigma_a0 le 0 or au_sigma_a1 le 0
  echo error: a Monte Carlo sigma is not positive
  let au_bad = 1
end
if au_bad eq 0
  let au_qcrit_a0 = au_qcrit[0]
  let au_qcrit_a1 = au_qcrit[1]
  let au_normalised_a0 = (au_qcrit_a0 - au_mean_a0) / au_sigma_a0
  let au_normalised_a1 = (au_qcrit_a1 - au_mean_a1) / au_sigma_a1
  echo qcrit_a0_fc = $&au_qcrit_a0
  echo qcrit_a1_fc = $&au_qcrit_a1
  echo qcrit_a0_norm = $&au_normalised_a0
  echo qcrit_a1_norm = $&au_normalised_a1
end
.endc
.end
