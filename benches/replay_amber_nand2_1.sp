Qcrit replay of amber_nand2_1
* Each strike is applied at Qcrit(1 - d) to one copy of the cell and at
* Qcrit(1 + d) to another, d = max(3%, 0.1 fC / Qcrit). The lower charge must
* leave Y at its stored level after the window and the higher one must flip it.
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_nand2_1}
.param span = {au_tau_f - au_tau_r}
.param d_b00 = {max(0.03, 0.1 / q_amber_nand2_1_y_b00)}
.param d_b01 = {max(0.03, 0.1 / q_amber_nand2_1_y_b01)}
.param d_b10 = {max(0.03, 0.1 / q_amber_nand2_1_y_b10)}
.param d_b11 = {max(0.03, 0.1 / q_amber_nand2_1_y_b11)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* state b00: A = 0, B = 0, Y stores 1, the strike sinks charge from Y
xb00lo low low 0 0 vpwr vpwr yb00lo amber_nand2_1
xb00hi low low 0 0 vpwr vpwr yb00hi amber_nand2_1
ib00lo yb00lo 0 EXP(0 {q_amber_nand2_1_y_b00 * (1 - d_b00) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ib00hi yb00hi 0 EXP(0 {q_amber_nand2_1_y_b00 * (1 + d_b00) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state b01: A = 0, B = 1, Y stores 1, the strike sinks charge from Y
xb01lo low high 0 0 vpwr vpwr yb01lo amber_nand2_1
xb01hi low high 0 0 vpwr vpwr yb01hi amber_nand2_1
ib01lo yb01lo 0 EXP(0 {q_amber_nand2_1_y_b01 * (1 - d_b01) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ib01hi yb01hi 0 EXP(0 {q_amber_nand2_1_y_b01 * (1 + d_b01) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state b10: A = 1, B = 0, Y stores 1, the strike sinks charge from Y
xb10lo high low 0 0 vpwr vpwr yb10lo amber_nand2_1
xb10hi high low 0 0 vpwr vpwr yb10hi amber_nand2_1
ib10lo yb10lo 0 EXP(0 {q_amber_nand2_1_y_b10 * (1 - d_b10) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ib10hi yb10hi 0 EXP(0 {q_amber_nand2_1_y_b10 * (1 + d_b10) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state b11: A = 1, B = 1, Y stores 0, the strike sources charge into Y
xb11lo high high 0 0 vpwr vpwr yb11lo amber_nand2_1
xb11hi high high 0 0 vpwr vpwr yb11hi amber_nand2_1
ib11lo 0 yb11lo EXP(0 {q_amber_nand2_1_y_b11 * (1 - d_b11) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ib11hi 0 yb11hi EXP(0 {q_amber_nand2_1_y_b11 * (1 + d_b11) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

.tran 0.1p {tstop} 0 0.1p

.meas tran v_b00_lo find v(yb00lo) at={tstop}
.meas tran v_b00_hi find v(yb00hi) at={tstop}
.meas tran v_b01_lo find v(yb01lo) at={tstop}
.meas tran v_b01_hi find v(yb01hi) at={tstop}
.meas tran v_b10_lo find v(yb10lo) at={tstop}
.meas tran v_b10_hi find v(yb10hi) at={tstop}
.meas tran v_b11_lo find v(yb11lo) at={tstop}
.meas tran v_b11_hi find v(yb11hi) at={tstop}

.meas tran y_b00_lo_flipped param='v_b00_lo < vdd / 2 ? 1 : 0'
.meas tran y_b00_hi_flipped param='v_b00_hi < vdd / 2 ? 1 : 0'
.meas tran y_b01_lo_flipped param='v_b01_lo < vdd / 2 ? 1 : 0'
.meas tran y_b01_hi_flipped param='v_b01_hi < vdd / 2 ? 1 : 0'
.meas tran y_b10_lo_flipped param='v_b10_lo < vdd / 2 ? 1 : 0'
.meas tran y_b10_hi_flipped param='v_b10_hi < vdd / 2 ? 1 : 0'
.meas tran y_b11_lo_flipped param='v_b11_lo > vdd / 2 ? 1 : 0'
.meas tran y_b11_hi_flipped param='v_b11_hi > vdd / 2 ? 1 : 0'
.end
