Qcrit replay of amber_inv_1
* Each strike is applied at Qcrit(1 - d) to one copy of the cell and at
* Qcrit(1 + d) to another, d = max(3%, 0.1 fC / Qcrit). The lower charge must
* leave Y at its stored level after the window and the higher one must flip it.
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_inv_1}
.param span = {au_tau_f - au_tau_r}
.param d_a0 = {max(0.03, 0.1 / q_amber_inv_1_y_a0)}
.param d_a1 = {max(0.03, 0.1 / q_amber_inv_1_y_a1)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* state a0: A = 0, Y stores 1, the strike sinks charge from Y
xa0lo low 0 0 vpwr vpwr ya0lo amber_inv_1
xa0hi low 0 0 vpwr vpwr ya0hi amber_inv_1
ia0lo ya0lo 0 EXP(0 {q_amber_inv_1_y_a0 * (1 - d_a0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ia0hi ya0hi 0 EXP(0 {q_amber_inv_1_y_a0 * (1 + d_a0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state a1: A = 1, Y stores 0, the strike sources charge into Y
xa1lo high 0 0 vpwr vpwr ya1lo amber_inv_1
xa1hi high 0 0 vpwr vpwr ya1hi amber_inv_1
ia1lo 0 ya1lo EXP(0 {q_amber_inv_1_y_a1 * (1 - d_a1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ia1hi 0 ya1hi EXP(0 {q_amber_inv_1_y_a1 * (1 + d_a1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

.tran 0.1p {tstop} 0 0.1p

.meas tran v_a0_lo find v(ya0lo) at={tstop}
.meas tran v_a0_hi find v(ya0hi) at={tstop}
.meas tran v_a1_lo find v(ya1lo) at={tstop}
.meas tran v_a1_hi find v(ya1hi) at={tstop}

.meas tran y_a0_lo_flipped param='v_a0_lo < vdd / 2 ? 1 : 0'
.meas tran y_a0_hi_flipped param='v_a0_hi < vdd / 2 ? 1 : 0'
.meas tran y_a1_lo_flipped param='v_a1_lo > vdd / 2 ? 1 : 0'
.meas tran y_a1_hi_flipped param='v_a1_hi > vdd / 2 ? 1 : 0'
.end
