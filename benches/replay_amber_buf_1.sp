Qcrit replay of amber_buf_1
* Each strike is applied at Qcrit(1 - d) to one copy of the cell and at
* Qcrit(1 + d) to another, d = max(3%, 0.1 fC / Qcrit). The lower charge must
* leave the struck node at its stored level after the window and the higher one
* must flip it. The inner node N is reached by its flattened name.
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_buf_1}
.param span = {au_tau_f - au_tau_r}
.param d_n_a0 = {max(0.03, 0.1 / q_amber_buf_1_n_a0)}
.param d_y_a0 = {max(0.03, 0.1 / q_amber_buf_1_y_a0)}
.param d_n_a1 = {max(0.03, 0.1 / q_amber_buf_1_n_a1)}
.param d_y_a1 = {max(0.03, 0.1 / q_amber_buf_1_y_a1)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* state a0: A = 0, N stores 1, the strike sinks charge from N
xn_a0lo low 0 0 vpwr vpwr yn_a0lo amber_buf_1
xn_a0hi low 0 0 vpwr vpwr yn_a0hi amber_buf_1
in_a0lo xn_a0lo.n 0 EXP(0 {q_amber_buf_1_n_a0 * (1 - d_n_a0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
in_a0hi xn_a0hi.n 0 EXP(0 {q_amber_buf_1_n_a0 * (1 + d_n_a0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state a0: A = 0, Y stores 0, the strike sources charge into Y
xy_a0lo low 0 0 vpwr vpwr yy_a0lo amber_buf_1
xy_a0hi low 0 0 vpwr vpwr yy_a0hi amber_buf_1
iy_a0lo 0 yy_a0lo EXP(0 {q_amber_buf_1_y_a0 * (1 - d_y_a0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
iy_a0hi 0 yy_a0hi EXP(0 {q_amber_buf_1_y_a0 * (1 + d_y_a0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state a1: A = 1, N stores 0, the strike sources charge into N
xn_a1lo high 0 0 vpwr vpwr yn_a1lo amber_buf_1
xn_a1hi high 0 0 vpwr vpwr yn_a1hi amber_buf_1
in_a1lo 0 xn_a1lo.n EXP(0 {q_amber_buf_1_n_a1 * (1 - d_n_a1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
in_a1hi 0 xn_a1hi.n EXP(0 {q_amber_buf_1_n_a1 * (1 + d_n_a1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state a1: A = 1, Y stores 1, the strike sinks charge from Y
xy_a1lo high 0 0 vpwr vpwr yy_a1lo amber_buf_1
xy_a1hi high 0 0 vpwr vpwr yy_a1hi amber_buf_1
iy_a1lo yy_a1lo 0 EXP(0 {q_amber_buf_1_y_a1 * (1 - d_y_a1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
iy_a1hi yy_a1hi 0 EXP(0 {q_amber_buf_1_y_a1 * (1 + d_y_a1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

.tran 0.1p {tstop} 0 0.1p

.meas tran v_n_a0_lo find v(xn_a0lo.n) at={tstop}
.meas tran v_n_a0_hi find v(xn_a0hi.n) at={tstop}
.meas tran v_y_a0_lo find v(yy_a0lo) at={tstop}
.meas tran v_y_a0_hi find v(yy_a0hi) at={tstop}
.meas tran v_n_a1_lo find v(xn_a1lo.n) at={tstop}
.meas tran v_n_a1_hi find v(xn_a1hi.n) at={tstop}
.meas tran v_y_a1_lo find v(yy_a1lo) at={tstop}
.meas tran v_y_a1_hi find v(yy_a1hi) at={tstop}

.meas tran n_a0_lo_flipped param='v_n_a0_lo < vdd / 2 ? 1 : 0'
.meas tran n_a0_hi_flipped param='v_n_a0_hi < vdd / 2 ? 1 : 0'
.meas tran y_a0_lo_flipped param='v_y_a0_lo > vdd / 2 ? 1 : 0'
.meas tran y_a0_hi_flipped param='v_y_a0_hi > vdd / 2 ? 1 : 0'
.meas tran n_a1_lo_flipped param='v_n_a1_lo > vdd / 2 ? 1 : 0'
.meas tran n_a1_hi_flipped param='v_n_a1_hi > vdd / 2 ? 1 : 0'
.meas tran y_a1_lo_flipped param='v_y_a1_lo < vdd / 2 ? 1 : 0'
.meas tran y_a1_hi_flipped param='v_y_a1_hi < vdd / 2 ? 1 : 0'
.end
