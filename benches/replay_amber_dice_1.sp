Qcrit replay of amber_dice_1
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_dice_1}
.param span = {au_tau_f - au_tau_r}
.param qmax = {au_qmax_amber_dice_1}
.param d_x1_x2_q0 = {max(0.03, 0.1 / q_amber_dice_1_x1_x2_q0)}
.param d_x3_x4_q0 = {max(0.03, 0.1 / q_amber_dice_1_x3_x4_q0)}
.param d_x1_x3_q0 = {max(0.03, 0.1 / q_amber_dice_1_x1_x3_q0)}
.param d_x2_x4_q0 = {max(0.03, 0.1 / q_amber_dice_1_x2_x4_q0)}
.param d_x2_x3_q1 = {max(0.03, 0.1 / q_amber_dice_1_x2_x3_q1)}
.param d_x4_x1_q1 = {max(0.03, 0.1 / q_amber_dice_1_x4_x1_q1)}
.param d_x1_x3_q1 = {max(0.03, 0.1 / q_amber_dice_1_x1_x3_q1)}
.param d_x2_x4_q1 = {max(0.03, 0.1 / q_amber_dice_1_x2_x4_q1)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* Strike X1 and X2 in q0 (D = 1, X1 = X3 = 0, X2 = X4 = 1) at Qcrit(1 - d) and Qcrit(1 + d)
xlo_x1_x2_q0 high low 0 0 vpwr vpwr qlo_x1_x2_q0 amber_dice_1
xhi_x1_x2_q0 high low 0 0 vpwr vpwr qhi_x1_x2_q0 amber_dice_1
* Write all four loop nodes of every copy with .ic, because a ring left to the
* operating point may settle in either state whatever D is.
.ic v(xlo_x1_x2_q0.x1)=0 v(xlo_x1_x2_q0.x2)={vdd} v(xlo_x1_x2_q0.x3)=0 v(xlo_x1_x2_q0.x4)={vdd}
.ic v(xhi_x1_x2_q0.x1)=0 v(xhi_x1_x2_q0.x2)={vdd} v(xhi_x1_x2_q0.x3)=0 v(xhi_x1_x2_q0.x4)={vdd}
ilo_x1_x2_q0_x1 0 xlo_x1_x2_q0.x1 EXP(0 {q_amber_dice_1_x1_x2_q0 * (1 - d_x1_x2_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x1_x2_q0_x2 xlo_x1_x2_q0.x2 0 EXP(0 {q_amber_dice_1_x1_x2_q0 * (1 - d_x1_x2_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x1_x2_q0_x1 0 xhi_x1_x2_q0.x1 EXP(0 {q_amber_dice_1_x1_x2_q0 * (1 + d_x1_x2_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x1_x2_q0_x2 xhi_x1_x2_q0.x2 0 EXP(0 {q_amber_dice_1_x1_x2_q0 * (1 + d_x1_x2_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X3 and X4 in q0
xlo_x3_x4_q0 high low 0 0 vpwr vpwr qlo_x3_x4_q0 amber_dice_1
xhi_x3_x4_q0 high low 0 0 vpwr vpwr qhi_x3_x4_q0 amber_dice_1
.ic v(xlo_x3_x4_q0.x1)=0 v(xlo_x3_x4_q0.x2)={vdd} v(xlo_x3_x4_q0.x3)=0 v(xlo_x3_x4_q0.x4)={vdd}
.ic v(xhi_x3_x4_q0.x1)=0 v(xhi_x3_x4_q0.x2)={vdd} v(xhi_x3_x4_q0.x3)=0 v(xhi_x3_x4_q0.x4)={vdd}
ilo_x3_x4_q0_x3 0 xlo_x3_x4_q0.x3 EXP(0 {q_amber_dice_1_x3_x4_q0 * (1 - d_x3_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x3_x4_q0_x4 xlo_x3_x4_q0.x4 0 EXP(0 {q_amber_dice_1_x3_x4_q0 * (1 - d_x3_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x3_x4_q0_x3 0 xhi_x3_x4_q0.x3 EXP(0 {q_amber_dice_1_x3_x4_q0 * (1 + d_x3_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x3_x4_q0_x4 xhi_x3_x4_q0.x4 0 EXP(0 {q_amber_dice_1_x3_x4_q0 * (1 + d_x3_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X1 and X3 in q0
xlo_x1_x3_q0 high low 0 0 vpwr vpwr qlo_x1_x3_q0 amber_dice_1
xhi_x1_x3_q0 high low 0 0 vpwr vpwr qhi_x1_x3_q0 amber_dice_1
.ic v(xlo_x1_x3_q0.x1)=0 v(xlo_x1_x3_q0.x2)={vdd} v(xlo_x1_x3_q0.x3)=0 v(xlo_x1_x3_q0.x4)={vdd}
.ic v(xhi_x1_x3_q0.x1)=0 v(xhi_x1_x3_q0.x2)={vdd} v(xhi_x1_x3_q0.x3)=0 v(xhi_x1_x3_q0.x4)={vdd}
ilo_x1_x3_q0_x1 0 xlo_x1_x3_q0.x1 EXP(0 {q_amber_dice_1_x1_x3_q0 * (1 - d_x1_x3_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x1_x3_q0_x3 0 xlo_x1_x3_q0.x3 EXP(0 {q_amber_dice_1_x1_x3_q0 * (1 - d_x1_x3_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x1_x3_q0_x1 0 xhi_x1_x3_q0.x1 EXP(0 {q_amber_dice_1_x1_x3_q0 * (1 + d_x1_x3_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x1_x3_q0_x3 0 xhi_x1_x3_q0.x3 EXP(0 {q_amber_dice_1_x1_x3_q0 * (1 + d_x1_x3_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X2 and X4 in q0
xlo_x2_x4_q0 high low 0 0 vpwr vpwr qlo_x2_x4_q0 amber_dice_1
xhi_x2_x4_q0 high low 0 0 vpwr vpwr qhi_x2_x4_q0 amber_dice_1
.ic v(xlo_x2_x4_q0.x1)=0 v(xlo_x2_x4_q0.x2)={vdd} v(xlo_x2_x4_q0.x3)=0 v(xlo_x2_x4_q0.x4)={vdd}
.ic v(xhi_x2_x4_q0.x1)=0 v(xhi_x2_x4_q0.x2)={vdd} v(xhi_x2_x4_q0.x3)=0 v(xhi_x2_x4_q0.x4)={vdd}
ilo_x2_x4_q0_x2 xlo_x2_x4_q0.x2 0 EXP(0 {q_amber_dice_1_x2_x4_q0 * (1 - d_x2_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x2_x4_q0_x4 xlo_x2_x4_q0.x4 0 EXP(0 {q_amber_dice_1_x2_x4_q0 * (1 - d_x2_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x2_x4_q0_x2 xhi_x2_x4_q0.x2 0 EXP(0 {q_amber_dice_1_x2_x4_q0 * (1 + d_x2_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x2_x4_q0_x4 xhi_x2_x4_q0.x4 0 EXP(0 {q_amber_dice_1_x2_x4_q0 * (1 + d_x2_x4_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X2 and X3 in q1 (D = 0, X1 = X3 = 1, X2 = X4 = 0) at Qcrit(1 - d) and Qcrit(1 + d)
xlo_x2_x3_q1 low low 0 0 vpwr vpwr qlo_x2_x3_q1 amber_dice_1
xhi_x2_x3_q1 low low 0 0 vpwr vpwr qhi_x2_x3_q1 amber_dice_1
.ic v(xlo_x2_x3_q1.x1)={vdd} v(xlo_x2_x3_q1.x2)=0 v(xlo_x2_x3_q1.x3)={vdd} v(xlo_x2_x3_q1.x4)=0
.ic v(xhi_x2_x3_q1.x1)={vdd} v(xhi_x2_x3_q1.x2)=0 v(xhi_x2_x3_q1.x3)={vdd} v(xhi_x2_x3_q1.x4)=0
ilo_x2_x3_q1_x2 0 xlo_x2_x3_q1.x2 EXP(0 {q_amber_dice_1_x2_x3_q1 * (1 - d_x2_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x2_x3_q1_x3 xlo_x2_x3_q1.x3 0 EXP(0 {q_amber_dice_1_x2_x3_q1 * (1 - d_x2_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x2_x3_q1_x2 0 xhi_x2_x3_q1.x2 EXP(0 {q_amber_dice_1_x2_x3_q1 * (1 + d_x2_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x2_x3_q1_x3 xhi_x2_x3_q1.x3 0 EXP(0 {q_amber_dice_1_x2_x3_q1 * (1 + d_x2_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X4 and X1 in q1
xlo_x4_x1_q1 low low 0 0 vpwr vpwr qlo_x4_x1_q1 amber_dice_1
xhi_x4_x1_q1 low low 0 0 vpwr vpwr qhi_x4_x1_q1 amber_dice_1
.ic v(xlo_x4_x1_q1.x1)={vdd} v(xlo_x4_x1_q1.x2)=0 v(xlo_x4_x1_q1.x3)={vdd} v(xlo_x4_x1_q1.x4)=0
.ic v(xhi_x4_x1_q1.x1)={vdd} v(xhi_x4_x1_q1.x2)=0 v(xhi_x4_x1_q1.x3)={vdd} v(xhi_x4_x1_q1.x4)=0
ilo_x4_x1_q1_x4 0 xlo_x4_x1_q1.x4 EXP(0 {q_amber_dice_1_x4_x1_q1 * (1 - d_x4_x1_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x4_x1_q1_x1 xlo_x4_x1_q1.x1 0 EXP(0 {q_amber_dice_1_x4_x1_q1 * (1 - d_x4_x1_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x4_x1_q1_x4 0 xhi_x4_x1_q1.x4 EXP(0 {q_amber_dice_1_x4_x1_q1 * (1 + d_x4_x1_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x4_x1_q1_x1 xhi_x4_x1_q1.x1 0 EXP(0 {q_amber_dice_1_x4_x1_q1 * (1 + d_x4_x1_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X1 and X3 in q1
xlo_x1_x3_q1 low low 0 0 vpwr vpwr qlo_x1_x3_q1 amber_dice_1
xhi_x1_x3_q1 low low 0 0 vpwr vpwr qhi_x1_x3_q1 amber_dice_1
.ic v(xlo_x1_x3_q1.x1)={vdd} v(xlo_x1_x3_q1.x2)=0 v(xlo_x1_x3_q1.x3)={vdd} v(xlo_x1_x3_q1.x4)=0
.ic v(xhi_x1_x3_q1.x1)={vdd} v(xhi_x1_x3_q1.x2)=0 v(xhi_x1_x3_q1.x3)={vdd} v(xhi_x1_x3_q1.x4)=0
ilo_x1_x3_q1_x1 xlo_x1_x3_q1.x1 0 EXP(0 {q_amber_dice_1_x1_x3_q1 * (1 - d_x1_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x1_x3_q1_x3 xlo_x1_x3_q1.x3 0 EXP(0 {q_amber_dice_1_x1_x3_q1 * (1 - d_x1_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x1_x3_q1_x1 xhi_x1_x3_q1.x1 0 EXP(0 {q_amber_dice_1_x1_x3_q1 * (1 + d_x1_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x1_x3_q1_x3 xhi_x1_x3_q1.x3 0 EXP(0 {q_amber_dice_1_x1_x3_q1 * (1 + d_x1_x3_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike X2 and X4 in q1
xlo_x2_x4_q1 low low 0 0 vpwr vpwr qlo_x2_x4_q1 amber_dice_1
xhi_x2_x4_q1 low low 0 0 vpwr vpwr qhi_x2_x4_q1 amber_dice_1
.ic v(xlo_x2_x4_q1.x1)={vdd} v(xlo_x2_x4_q1.x2)=0 v(xlo_x2_x4_q1.x3)={vdd} v(xlo_x2_x4_q1.x4)=0
.ic v(xhi_x2_x4_q1.x1)={vdd} v(xhi_x2_x4_q1.x2)=0 v(xhi_x2_x4_q1.x3)={vdd} v(xhi_x2_x4_q1.x4)=0
ilo_x2_x4_q1_x2 0 xlo_x2_x4_q1.x2 EXP(0 {q_amber_dice_1_x2_x4_q1 * (1 - d_x2_x4_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ilo_x2_x4_q1_x4 0 xlo_x2_x4_q1.x4 EXP(0 {q_amber_dice_1_x2_x4_q1 * (1 - d_x2_x4_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x2_x4_q1_x2 0 xhi_x2_x4_q1.x2 EXP(0 {q_amber_dice_1_x2_x4_q1 * (1 + d_x2_x4_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihi_x2_x4_q1_x4 0 xhi_x2_x4_q1.x4 EXP(0 {q_amber_dice_1_x2_x4_q1 * (1 + d_x2_x4_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike every hold node and pair of q0 at qmax
xhold_x1_q0 high low 0 0 vpwr vpwr qhold_x1_q0 amber_dice_1
xhold_x2_q0 high low 0 0 vpwr vpwr qhold_x2_q0 amber_dice_1
xhold_x3_q0 high low 0 0 vpwr vpwr qhold_x3_q0 amber_dice_1
xhold_x4_q0 high low 0 0 vpwr vpwr qhold_x4_q0 amber_dice_1
xhold_x2_x3_q0 high low 0 0 vpwr vpwr qhold_x2_x3_q0 amber_dice_1
xhold_x4_x1_q0 high low 0 0 vpwr vpwr qhold_x4_x1_q0 amber_dice_1
.ic v(xhold_x1_q0.x1)=0 v(xhold_x1_q0.x2)={vdd} v(xhold_x1_q0.x3)=0 v(xhold_x1_q0.x4)={vdd}
.ic v(xhold_x2_q0.x1)=0 v(xhold_x2_q0.x2)={vdd} v(xhold_x2_q0.x3)=0 v(xhold_x2_q0.x4)={vdd}
.ic v(xhold_x3_q0.x1)=0 v(xhold_x3_q0.x2)={vdd} v(xhold_x3_q0.x3)=0 v(xhold_x3_q0.x4)={vdd}
.ic v(xhold_x4_q0.x1)=0 v(xhold_x4_q0.x2)={vdd} v(xhold_x4_q0.x3)=0 v(xhold_x4_q0.x4)={vdd}
.ic v(xhold_x2_x3_q0.x1)=0 v(xhold_x2_x3_q0.x2)={vdd} v(xhold_x2_x3_q0.x3)=0 v(xhold_x2_x3_q0.x4)={vdd}
.ic v(xhold_x4_x1_q0.x1)=0 v(xhold_x4_x1_q0.x2)={vdd} v(xhold_x4_x1_q0.x3)=0 v(xhold_x4_x1_q0.x4)={vdd}
ihold_x1_q0_x1 0 xhold_x1_q0.x1 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x2_q0_x2 xhold_x2_q0.x2 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x3_q0_x3 0 xhold_x3_q0.x3 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x4_q0_x4 xhold_x4_q0.x4 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x2_x3_q0_x2 xhold_x2_x3_q0.x2 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x2_x3_q0_x3 0 xhold_x2_x3_q0.x3 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x4_x1_q0_x4 xhold_x4_x1_q0.x4 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x4_x1_q0_x1 0 xhold_x4_x1_q0.x1 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Strike every hold node and pair of q1 at qmax
xhold_x1_q1 low low 0 0 vpwr vpwr qhold_x1_q1 amber_dice_1
xhold_x2_q1 low low 0 0 vpwr vpwr qhold_x2_q1 amber_dice_1
xhold_x3_q1 low low 0 0 vpwr vpwr qhold_x3_q1 amber_dice_1
xhold_x4_q1 low low 0 0 vpwr vpwr qhold_x4_q1 amber_dice_1
xhold_x1_x2_q1 low low 0 0 vpwr vpwr qhold_x1_x2_q1 amber_dice_1
xhold_x3_x4_q1 low low 0 0 vpwr vpwr qhold_x3_x4_q1 amber_dice_1
.ic v(xhold_x1_q1.x1)={vdd} v(xhold_x1_q1.x2)=0 v(xhold_x1_q1.x3)={vdd} v(xhold_x1_q1.x4)=0
.ic v(xhold_x2_q1.x1)={vdd} v(xhold_x2_q1.x2)=0 v(xhold_x2_q1.x3)={vdd} v(xhold_x2_q1.x4)=0
.ic v(xhold_x3_q1.x1)={vdd} v(xhold_x3_q1.x2)=0 v(xhold_x3_q1.x3)={vdd} v(xhold_x3_q1.x4)=0
.ic v(xhold_x4_q1.x1)={vdd} v(xhold_x4_q1.x2)=0 v(xhold_x4_q1.x3)={vdd} v(xhold_x4_q1.x4)=0
.ic v(xhold_x1_x2_q1.x1)={vdd} v(xhold_x1_x2_q1.x2)=0 v(xhold_x1_x2_q1.x3)={vdd} v(xhold_x1_x2_q1.x4)=0
.ic v(xhold_x3_x4_q1.x1)={vdd} v(xhold_x3_x4_q1.x2)=0 v(xhold_x3_x4_q1.x3)={vdd} v(xhold_x3_x4_q1.x4)=0
ihold_x1_q1_x1 xhold_x1_q1.x1 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x2_q1_x2 0 xhold_x2_q1.x2 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x3_q1_x3 xhold_x3_q1.x3 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x4_q1_x4 0 xhold_x4_q1.x4 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x1_x2_q1_x1 xhold_x1_x2_q1.x1 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x1_x2_q1_x2 0 xhold_x1_x2_q1.x2 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x3_x4_q1_x3 xhold_x3_x4_q1.x3 0 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
ihold_x3_x4_q1_x4 0 xhold_x3_x4_q1.x4 EXP(0 {qmax * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Run 1 ps past the window, so the end measurement never falls a rounding past the last time point
.tran 0.1p {tstop + 1p} 0 0.1p

* Read Q of each flip strike at the end of the window
.meas tran v_x1_x2_q0_lo find v(qlo_x1_x2_q0) at={tstop}
.meas tran v_x1_x2_q0_hi find v(qhi_x1_x2_q0) at={tstop}
.meas tran v_x3_x4_q0_lo find v(qlo_x3_x4_q0) at={tstop}
.meas tran v_x3_x4_q0_hi find v(qhi_x3_x4_q0) at={tstop}
.meas tran v_x1_x3_q0_lo find v(qlo_x1_x3_q0) at={tstop}
.meas tran v_x1_x3_q0_hi find v(qhi_x1_x3_q0) at={tstop}
.meas tran v_x2_x4_q0_lo find v(qlo_x2_x4_q0) at={tstop}
.meas tran v_x2_x4_q0_hi find v(qhi_x2_x4_q0) at={tstop}
.meas tran v_x2_x3_q1_lo find v(qlo_x2_x3_q1) at={tstop}
.meas tran v_x2_x3_q1_hi find v(qhi_x2_x3_q1) at={tstop}
.meas tran v_x4_x1_q1_lo find v(qlo_x4_x1_q1) at={tstop}
.meas tran v_x4_x1_q1_hi find v(qhi_x4_x1_q1) at={tstop}
.meas tran v_x1_x3_q1_lo find v(qlo_x1_x3_q1) at={tstop}
.meas tran v_x1_x3_q1_hi find v(qhi_x1_x3_q1) at={tstop}
.meas tran v_x2_x4_q1_lo find v(qlo_x2_x4_q1) at={tstop}
.meas tran v_x2_x4_q1_hi find v(qhi_x2_x4_q1) at={tstop}

* Mark Q flipped where it lies across VDD/2 from its stored level
.meas tran x1_x2_q0_lo_flipped param='v_x1_x2_q0_lo > vdd / 2 ? 1 : 0'
.meas tran x1_x2_q0_hi_flipped param='v_x1_x2_q0_hi > vdd / 2 ? 1 : 0'
.meas tran x3_x4_q0_lo_flipped param='v_x3_x4_q0_lo > vdd / 2 ? 1 : 0'
.meas tran x3_x4_q0_hi_flipped param='v_x3_x4_q0_hi > vdd / 2 ? 1 : 0'
.meas tran x1_x3_q0_lo_flipped param='v_x1_x3_q0_lo > vdd / 2 ? 1 : 0'
.meas tran x1_x3_q0_hi_flipped param='v_x1_x3_q0_hi > vdd / 2 ? 1 : 0'
.meas tran x2_x4_q0_lo_flipped param='v_x2_x4_q0_lo > vdd / 2 ? 1 : 0'
.meas tran x2_x4_q0_hi_flipped param='v_x2_x4_q0_hi > vdd / 2 ? 1 : 0'
.meas tran x2_x3_q1_lo_flipped param='v_x2_x3_q1_lo < vdd / 2 ? 1 : 0'
.meas tran x2_x3_q1_hi_flipped param='v_x2_x3_q1_hi < vdd / 2 ? 1 : 0'
.meas tran x4_x1_q1_lo_flipped param='v_x4_x1_q1_lo < vdd / 2 ? 1 : 0'
.meas tran x4_x1_q1_hi_flipped param='v_x4_x1_q1_hi < vdd / 2 ? 1 : 0'
.meas tran x1_x3_q1_lo_flipped param='v_x1_x3_q1_lo < vdd / 2 ? 1 : 0'
.meas tran x1_x3_q1_hi_flipped param='v_x1_x3_q1_hi < vdd / 2 ? 1 : 0'
.meas tran x2_x4_q1_lo_flipped param='v_x2_x4_q1_lo < vdd / 2 ? 1 : 0'
.meas tran x2_x4_q1_hi_flipped param='v_x2_x4_q1_hi < vdd / 2 ? 1 : 0'

* Find each struck node's extreme after the strike starts
.meas tran peak_x1_q0_x1 max v(xhold_x1_q0.x1) from={au_td} to={tstop}
.meas tran peak_x2_q0_x2 min v(xhold_x2_q0.x2) from={au_td} to={tstop}
.meas tran peak_x3_q0_x3 max v(xhold_x3_q0.x3) from={au_td} to={tstop}
.meas tran peak_x4_q0_x4 min v(xhold_x4_q0.x4) from={au_td} to={tstop}
.meas tran peak_x2_x3_q0_x2 min v(xhold_x2_x3_q0.x2) from={au_td} to={tstop}
.meas tran peak_x2_x3_q0_x3 max v(xhold_x2_x3_q0.x3) from={au_td} to={tstop}
.meas tran peak_x4_x1_q0_x4 min v(xhold_x4_x1_q0.x4) from={au_td} to={tstop}
.meas tran peak_x4_x1_q0_x1 max v(xhold_x4_x1_q0.x1) from={au_td} to={tstop}
.meas tran peak_x1_q1_x1 min v(xhold_x1_q1.x1) from={au_td} to={tstop}
.meas tran peak_x2_q1_x2 max v(xhold_x2_q1.x2) from={au_td} to={tstop}
.meas tran peak_x3_q1_x3 min v(xhold_x3_q1.x3) from={au_td} to={tstop}
.meas tran peak_x4_q1_x4 max v(xhold_x4_q1.x4) from={au_td} to={tstop}
.meas tran peak_x1_x2_q1_x1 min v(xhold_x1_x2_q1.x1) from={au_td} to={tstop}
.meas tran peak_x1_x2_q1_x2 max v(xhold_x1_x2_q1.x2) from={au_td} to={tstop}
.meas tran peak_x3_x4_q1_x3 min v(xhold_x3_x4_q1.x3) from={au_td} to={tstop}
.meas tran peak_x3_x4_q1_x4 max v(xhold_x3_x4_q1.x4) from={au_td} to={tstop}

* Give how far each extreme lies beyond VDD/2, away from the node's level
.meas tran x1_q0_x1_crossing param='peak_x1_q0_x1 - vdd / 2'
.meas tran x2_q0_x2_crossing param='vdd / 2 - peak_x2_q0_x2'
.meas tran x3_q0_x3_crossing param='peak_x3_q0_x3 - vdd / 2'
.meas tran x4_q0_x4_crossing param='vdd / 2 - peak_x4_q0_x4'
.meas tran x2_x3_q0_x2_crossing param='vdd / 2 - peak_x2_x3_q0_x2'
.meas tran x2_x3_q0_x3_crossing param='peak_x2_x3_q0_x3 - vdd / 2'
.meas tran x4_x1_q0_x4_crossing param='vdd / 2 - peak_x4_x1_q0_x4'
.meas tran x4_x1_q0_x1_crossing param='peak_x4_x1_q0_x1 - vdd / 2'
.meas tran x1_q1_x1_crossing param='vdd / 2 - peak_x1_q1_x1'
.meas tran x2_q1_x2_crossing param='peak_x2_q1_x2 - vdd / 2'
.meas tran x3_q1_x3_crossing param='vdd / 2 - peak_x3_q1_x3'
.meas tran x4_q1_x4_crossing param='peak_x4_q1_x4 - vdd / 2'
.meas tran x1_x2_q1_x1_crossing param='vdd / 2 - peak_x1_x2_q1_x1'
.meas tran x1_x2_q1_x2_crossing param='peak_x1_x2_q1_x2 - vdd / 2'
.meas tran x3_x4_q1_x3_crossing param='vdd / 2 - peak_x3_x4_q1_x3'
.meas tran x3_x4_q1_x4_crossing param='peak_x3_x4_q1_x4 - vdd / 2'

* Read every loop node of each hold strike at the end of the window
.meas tran end_x1_q0_x1 find v(xhold_x1_q0.x1) at={tstop}
.meas tran end_x1_q0_x2 find v(xhold_x1_q0.x2) at={tstop}
.meas tran end_x1_q0_x3 find v(xhold_x1_q0.x3) at={tstop}
.meas tran end_x1_q0_x4 find v(xhold_x1_q0.x4) at={tstop}
.meas tran end_x2_q0_x1 find v(xhold_x2_q0.x1) at={tstop}
.meas tran end_x2_q0_x2 find v(xhold_x2_q0.x2) at={tstop}
.meas tran end_x2_q0_x3 find v(xhold_x2_q0.x3) at={tstop}
.meas tran end_x2_q0_x4 find v(xhold_x2_q0.x4) at={tstop}
.meas tran end_x3_q0_x1 find v(xhold_x3_q0.x1) at={tstop}
.meas tran end_x3_q0_x2 find v(xhold_x3_q0.x2) at={tstop}
.meas tran end_x3_q0_x3 find v(xhold_x3_q0.x3) at={tstop}
.meas tran end_x3_q0_x4 find v(xhold_x3_q0.x4) at={tstop}
.meas tran end_x4_q0_x1 find v(xhold_x4_q0.x1) at={tstop}
.meas tran end_x4_q0_x2 find v(xhold_x4_q0.x2) at={tstop}
.meas tran end_x4_q0_x3 find v(xhold_x4_q0.x3) at={tstop}
.meas tran end_x4_q0_x4 find v(xhold_x4_q0.x4) at={tstop}
.meas tran end_x2_x3_q0_x1 find v(xhold_x2_x3_q0.x1) at={tstop}
.meas tran end_x2_x3_q0_x2 find v(xhold_x2_x3_q0.x2) at={tstop}
.meas tran end_x2_x3_q0_x3 find v(xhold_x2_x3_q0.x3) at={tstop}
.meas tran end_x2_x3_q0_x4 find v(xhold_x2_x3_q0.x4) at={tstop}
.meas tran end_x4_x1_q0_x1 find v(xhold_x4_x1_q0.x1) at={tstop}
.meas tran end_x4_x1_q0_x2 find v(xhold_x4_x1_q0.x2) at={tstop}
.meas tran end_x4_x1_q0_x3 find v(xhold_x4_x1_q0.x3) at={tstop}
.meas tran end_x4_x1_q0_x4 find v(xhold_x4_x1_q0.x4) at={tstop}
.meas tran end_x1_q1_x1 find v(xhold_x1_q1.x1) at={tstop}
.meas tran end_x1_q1_x2 find v(xhold_x1_q1.x2) at={tstop}
.meas tran end_x1_q1_x3 find v(xhold_x1_q1.x3) at={tstop}
.meas tran end_x1_q1_x4 find v(xhold_x1_q1.x4) at={tstop}
.meas tran end_x2_q1_x1 find v(xhold_x2_q1.x1) at={tstop}
.meas tran end_x2_q1_x2 find v(xhold_x2_q1.x2) at={tstop}
.meas tran end_x2_q1_x3 find v(xhold_x2_q1.x3) at={tstop}
.meas tran end_x2_q1_x4 find v(xhold_x2_q1.x4) at={tstop}
.meas tran end_x3_q1_x1 find v(xhold_x3_q1.x1) at={tstop}
.meas tran end_x3_q1_x2 find v(xhold_x3_q1.x2) at={tstop}
.meas tran end_x3_q1_x3 find v(xhold_x3_q1.x3) at={tstop}
.meas tran end_x3_q1_x4 find v(xhold_x3_q1.x4) at={tstop}
.meas tran end_x4_q1_x1 find v(xhold_x4_q1.x1) at={tstop}
.meas tran end_x4_q1_x2 find v(xhold_x4_q1.x2) at={tstop}
.meas tran end_x4_q1_x3 find v(xhold_x4_q1.x3) at={tstop}
.meas tran end_x4_q1_x4 find v(xhold_x4_q1.x4) at={tstop}
.meas tran end_x1_x2_q1_x1 find v(xhold_x1_x2_q1.x1) at={tstop}
.meas tran end_x1_x2_q1_x2 find v(xhold_x1_x2_q1.x2) at={tstop}
.meas tran end_x1_x2_q1_x3 find v(xhold_x1_x2_q1.x3) at={tstop}
.meas tran end_x1_x2_q1_x4 find v(xhold_x1_x2_q1.x4) at={tstop}
.meas tran end_x3_x4_q1_x1 find v(xhold_x3_x4_q1.x1) at={tstop}
.meas tran end_x3_x4_q1_x2 find v(xhold_x3_x4_q1.x2) at={tstop}
.meas tran end_x3_x4_q1_x3 find v(xhold_x3_x4_q1.x3) at={tstop}
.meas tran end_x3_x4_q1_x4 find v(xhold_x3_x4_q1.x4) at={tstop}

* Give each loop node's distance from its level as a share of the supply
.meas tran x1_q0_x1_offset param='abs(end_x1_q0_x1) / vdd'
.meas tran x1_q0_x2_offset param='abs(vdd - end_x1_q0_x2) / vdd'
.meas tran x1_q0_x3_offset param='abs(end_x1_q0_x3) / vdd'
.meas tran x1_q0_x4_offset param='abs(vdd - end_x1_q0_x4) / vdd'
.meas tran x2_q0_x1_offset param='abs(end_x2_q0_x1) / vdd'
.meas tran x2_q0_x2_offset param='abs(vdd - end_x2_q0_x2) / vdd'
.meas tran x2_q0_x3_offset param='abs(end_x2_q0_x3) / vdd'
.meas tran x2_q0_x4_offset param='abs(vdd - end_x2_q0_x4) / vdd'
.meas tran x3_q0_x1_offset param='abs(end_x3_q0_x1) / vdd'
.meas tran x3_q0_x2_offset param='abs(vdd - end_x3_q0_x2) / vdd'
.meas tran x3_q0_x3_offset param='abs(end_x3_q0_x3) / vdd'
.meas tran x3_q0_x4_offset param='abs(vdd - end_x3_q0_x4) / vdd'
.meas tran x4_q0_x1_offset param='abs(end_x4_q0_x1) / vdd'
.meas tran x4_q0_x2_offset param='abs(vdd - end_x4_q0_x2) / vdd'
.meas tran x4_q0_x3_offset param='abs(end_x4_q0_x3) / vdd'
.meas tran x4_q0_x4_offset param='abs(vdd - end_x4_q0_x4) / vdd'
.meas tran x2_x3_q0_x1_offset param='abs(end_x2_x3_q0_x1) / vdd'
.meas tran x2_x3_q0_x2_offset param='abs(vdd - end_x2_x3_q0_x2) / vdd'
.meas tran x2_x3_q0_x3_offset param='abs(end_x2_x3_q0_x3) / vdd'
.meas tran x2_x3_q0_x4_offset param='abs(vdd - end_x2_x3_q0_x4) / vdd'
.meas tran x4_x1_q0_x1_offset param='abs(end_x4_x1_q0_x1) / vdd'
.meas tran x4_x1_q0_x2_offset param='abs(vdd - end_x4_x1_q0_x2) / vdd'
.meas tran x4_x1_q0_x3_offset param='abs(end_x4_x1_q0_x3) / vdd'
.meas tran x4_x1_q0_x4_offset param='abs(vdd - end_x4_x1_q0_x4) / vdd'
.meas tran x1_q1_x1_offset param='abs(vdd - end_x1_q1_x1) / vdd'
.meas tran x1_q1_x2_offset param='abs(end_x1_q1_x2) / vdd'
.meas tran x1_q1_x3_offset param='abs(vdd - end_x1_q1_x3) / vdd'
.meas tran x1_q1_x4_offset param='abs(end_x1_q1_x4) / vdd'
.meas tran x2_q1_x1_offset param='abs(vdd - end_x2_q1_x1) / vdd'
.meas tran x2_q1_x2_offset param='abs(end_x2_q1_x2) / vdd'
.meas tran x2_q1_x3_offset param='abs(vdd - end_x2_q1_x3) / vdd'
.meas tran x2_q1_x4_offset param='abs(end_x2_q1_x4) / vdd'
.meas tran x3_q1_x1_offset param='abs(vdd - end_x3_q1_x1) / vdd'
.meas tran x3_q1_x2_offset param='abs(end_x3_q1_x2) / vdd'
.meas tran x3_q1_x3_offset param='abs(vdd - end_x3_q1_x3) / vdd'
.meas tran x3_q1_x4_offset param='abs(end_x3_q1_x4) / vdd'
.meas tran x4_q1_x1_offset param='abs(vdd - end_x4_q1_x1) / vdd'
.meas tran x4_q1_x2_offset param='abs(end_x4_q1_x2) / vdd'
.meas tran x4_q1_x3_offset param='abs(vdd - end_x4_q1_x3) / vdd'
.meas tran x4_q1_x4_offset param='abs(end_x4_q1_x4) / vdd'
.meas tran x1_x2_q1_x1_offset param='abs(vdd - end_x1_x2_q1_x1) / vdd'
.meas tran x1_x2_q1_x2_offset param='abs(end_x1_x2_q1_x2) / vdd'
.meas tran x1_x2_q1_x3_offset param='abs(vdd - end_x1_x2_q1_x3) / vdd'
.meas tran x1_x2_q1_x4_offset param='abs(end_x1_x2_q1_x4) / vdd'
.meas tran x3_x4_q1_x1_offset param='abs(vdd - end_x3_x4_q1_x1) / vdd'
.meas tran x3_x4_q1_x2_offset param='abs(end_x3_x4_q1_x2) / vdd'
.meas tran x3_x4_q1_x3_offset param='abs(vdd - end_x3_x4_q1_x3) / vdd'
.meas tran x3_x4_q1_x4_offset param='abs(end_x3_x4_q1_x4) / vdd'
.end
