Qcrit replay of amber_nor2_1
* Each strike is applied at Qcrit(1 - d) to one copy of the cell and at
* Qcrit(1 + d) to another, d = max(3%, 0.1 fC / Qcrit). The lower charge must
* leave Y at its stored level after the window and the higher one must flip it.
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_nor2_1}
.param span = {au_tau_f - au_tau_r}
.param d_n00 = {max(0.03, 0.1 / q_amber_nor2_1_y_n00)}
.param d_n01 = {max(0.03, 0.1 / q_amber_nor2_1_y_n01)}
.param d_n10 = {max(0.03, 0.1 / q_amber_nor2_1_y_n10)}
.param d_n11 = {max(0.03, 0.1 / q_amber_nor2_1_y_n11)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* state n00: A = 0, B = 0, Y stores 1, the strike sinks charge from Y
xn00lo low low 0 0 vpwr vpwr yn00lo amber_nor2_1
xn00hi low low 0 0 vpwr vpwr yn00hi amber_nor2_1
in00lo yn00lo 0 EXP(0 {q_amber_nor2_1_y_n00 * (1 - d_n00) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
in00hi yn00hi 0 EXP(0 {q_amber_nor2_1_y_n00 * (1 + d_n00) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state n01: A = 0, B = 1, Y stores 0, the strike sources charge into Y
xn01lo low high 0 0 vpwr vpwr yn01lo amber_nor2_1
xn01hi low high 0 0 vpwr vpwr yn01hi amber_nor2_1
in01lo 0 yn01lo EXP(0 {q_amber_nor2_1_y_n01 * (1 - d_n01) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
in01hi 0 yn01hi EXP(0 {q_amber_nor2_1_y_n01 * (1 + d_n01) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state n10: A = 1, B = 0, Y stores 0, the strike sources charge into Y
xn10lo high low 0 0 vpwr vpwr yn10lo amber_nor2_1
xn10hi high low 0 0 vpwr vpwr yn10hi amber_nor2_1
in10lo 0 yn10lo EXP(0 {q_amber_nor2_1_y_n10 * (1 - d_n10) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
in10hi 0 yn10hi EXP(0 {q_amber_nor2_1_y_n10 * (1 + d_n10) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state n11: A = 1, B = 1, Y stores 0, the strike sources charge into Y
xn11lo high high 0 0 vpwr vpwr yn11lo amber_nor2_1
xn11hi high high 0 0 vpwr vpwr yn11hi amber_nor2_1
in11lo 0 yn11lo EXP(0 {q_amber_nor2_1_y_n11 * (1 - d_n11) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
in11hi 0 yn11hi EXP(0 {q_amber_nor2_1_y_n11 * (1 + d_n11) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

.tran 0.1p {tstop} 0 0.1p

.meas tran v_n00_lo find v(yn00lo) at={tstop}
.meas tran v_n00_hi find v(yn00hi) at={tstop}
.meas tran v_n01_lo find v(yn01lo) at={tstop}
.meas tran v_n01_hi find v(yn01hi) at={tstop}
.meas tran v_n10_lo find v(yn10lo) at={tstop}
.meas tran v_n10_hi find v(yn10hi) at={tstop}
.meas tran v_n11_lo find v(yn11lo) at={tstop}
.meas tran v_n11_hi find v(yn11hi) at={tstop}

.meas tran y_n00_lo_flipped param='v_n00_lo < vdd / 2 ? 1 : 0'
.meas tran y_n00_hi_flipped param='v_n00_hi < vdd / 2 ? 1 : 0'
.meas tran y_n01_lo_flipped param='v_n01_lo > vdd / 2 ? 1 : 0'
.meas tran y_n01_hi_flipped param='v_n01_hi > vdd / 2 ? 1 : 0'
.meas tran y_n10_lo_flipped param='v_n10_lo > vdd / 2 ? 1 : 0'
.meas tran y_n10_hi_flipped param='v_n10_hi > vdd / 2 ? 1 : 0'
.meas tran y_n11_lo_flipped param='v_n11_lo > vdd / 2 ? 1 : 0'
.meas tran y_n11_hi_flipped param='v_n11_hi > vdd / 2 ? 1 : 0'
.end
