Qcrit replay of amber_dlatch_1
* The stored state is written with .ic on the loop nodes M and MB, and GATE is
* held low so that the loop keeps it. Each strike is applied at Qcrit(1 - d) to
* one copy of the cell and at Qcrit(1 + d) to another, d = max(3%, 0.1 fC / Qcrit).
* The lower charge must leave Q at its stored level at the end of the window and
* the higher one must flip it.
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_dlatch_1}
.param span = {au_tau_f - au_tau_r}
.param d_m_q0 = {max(0.03, 0.1 / q_amber_dlatch_1_m_q0)}
.param d_mb_q0 = {max(0.03, 0.1 / q_amber_dlatch_1_mb_q0)}
.param d_m_q1 = {max(0.03, 0.1 / q_amber_dlatch_1_m_q1)}
.param d_mb_q1 = {max(0.03, 0.1 / q_amber_dlatch_1_mb_q1)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* state q0: D = 1, M stores 0, the strike sources charge into M
xm_q0lo high low 0 0 vpwr vpwr qm_q0lo amber_dlatch_1
xm_q0hi high low 0 0 vpwr vpwr qm_q0hi amber_dlatch_1
.ic v(xm_q0lo.m)=0 v(xm_q0lo.mb)={vdd} v(xm_q0hi.m)=0 v(xm_q0hi.mb)={vdd}
im_q0lo 0 xm_q0lo.m EXP(0 {q_amber_dlatch_1_m_q0 * (1 - d_m_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
im_q0hi 0 xm_q0hi.m EXP(0 {q_amber_dlatch_1_m_q0 * (1 + d_m_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state q0: D = 1, MB stores 1, the strike sinks charge from MB
xmb_q0lo high low 0 0 vpwr vpwr qmb_q0lo amber_dlatch_1
xmb_q0hi high low 0 0 vpwr vpwr qmb_q0hi amber_dlatch_1
.ic v(xmb_q0lo.m)=0 v(xmb_q0lo.mb)={vdd} v(xmb_q0hi.m)=0 v(xmb_q0hi.mb)={vdd}
imb_q0lo xmb_q0lo.mb 0 EXP(0 {q_amber_dlatch_1_mb_q0 * (1 - d_mb_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
imb_q0hi xmb_q0hi.mb 0 EXP(0 {q_amber_dlatch_1_mb_q0 * (1 + d_mb_q0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state q1: D = 0, M stores 1, the strike sinks charge from M
xm_q1lo low low 0 0 vpwr vpwr qm_q1lo amber_dlatch_1
xm_q1hi low low 0 0 vpwr vpwr qm_q1hi amber_dlatch_1
.ic v(xm_q1lo.m)={vdd} v(xm_q1lo.mb)=0 v(xm_q1hi.m)={vdd} v(xm_q1hi.mb)=0
im_q1lo xm_q1lo.m 0 EXP(0 {q_amber_dlatch_1_m_q1 * (1 - d_m_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
im_q1hi xm_q1hi.m 0 EXP(0 {q_amber_dlatch_1_m_q1 * (1 + d_m_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state q1: D = 0, MB stores 0, the strike sources charge into MB
xmb_q1lo low low 0 0 vpwr vpwr qmb_q1lo amber_dlatch_1
xmb_q1hi low low 0 0 vpwr vpwr qmb_q1hi amber_dlatch_1
.ic v(xmb_q1lo.m)={vdd} v(xmb_q1lo.mb)=0 v(xmb_q1hi.m)={vdd} v(xmb_q1hi.mb)=0
imb_q1lo 0 xmb_q1lo.mb EXP(0 {q_amber_dlatch_1_mb_q1 * (1 - d_mb_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
imb_q1hi 0 xmb_q1hi.mb EXP(0 {q_amber_dlatch_1_mb_q1 * (1 + d_mb_q1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Run 1 ps past the window, so the end measurement never falls a rounding past the last time point
.tran 0.1p {tstop + 1p} 0 0.1p

.meas tran v_m_q0_lo find v(qm_q0lo) at={tstop}
.meas tran v_m_q0_hi find v(qm_q0hi) at={tstop}
.meas tran v_mb_q0_lo find v(qmb_q0lo) at={tstop}
.meas tran v_mb_q0_hi find v(qmb_q0hi) at={tstop}
.meas tran v_m_q1_lo find v(qm_q1lo) at={tstop}
.meas tran v_m_q1_hi find v(qm_q1hi) at={tstop}
.meas tran v_mb_q1_lo find v(qmb_q1lo) at={tstop}
.meas tran v_mb_q1_hi find v(qmb_q1hi) at={tstop}

.meas tran m_q0_lo_flipped param='v_m_q0_lo > vdd / 2 ? 1 : 0'
.meas tran m_q0_hi_flipped param='v_m_q0_hi > vdd / 2 ? 1 : 0'
.meas tran mb_q0_lo_flipped param='v_mb_q0_lo > vdd / 2 ? 1 : 0'
.meas tran mb_q0_hi_flipped param='v_mb_q0_hi > vdd / 2 ? 1 : 0'
.meas tran m_q1_lo_flipped param='v_m_q1_lo < vdd / 2 ? 1 : 0'
.meas tran m_q1_hi_flipped param='v_m_q1_hi < vdd / 2 ? 1 : 0'
.meas tran mb_q1_lo_flipped param='v_mb_q1_lo < vdd / 2 ? 1 : 0'
.meas tran mb_q1_hi_flipped param='v_mb_q1_hi < vdd / 2 ? 1 : 0'
.end
