Qcrit replay of amber_dfrtp_1
* The stored state is written with .ic on the loop that holds it, the slave loop
* S and SN with CLK low and the master loop M and MB with CLK high. The other
* loop follows D or the master through its open transmission gate, and RESET_B
* is held high. Each strike is applied at Qcrit(1 - d) to one copy of the cell
* and at Qcrit(1 + d) to another, d = max(3%, 0.1 fC / Qcrit). The lower charge
* must leave Q at its stored level at the end of the window and the higher one
* must flip it.
.include "$ROOT/build/qcrit/replay.spice"

.param tstop = {au_td + au_window_amber_dfrtp_1}
.param span = {au_tau_f - au_tau_r}
.param d_s_l0 = {max(0.03, 0.1 / q_amber_dfrtp_1_s_l0)}
.param d_sn_l0 = {max(0.03, 0.1 / q_amber_dfrtp_1_sn_l0)}
.param d_s_l1 = {max(0.03, 0.1 / q_amber_dfrtp_1_s_l1)}
.param d_sn_l1 = {max(0.03, 0.1 / q_amber_dfrtp_1_sn_l1)}
.param d_m_h0 = {max(0.03, 0.1 / q_amber_dfrtp_1_m_h0)}
.param d_mb_h0 = {max(0.03, 0.1 / q_amber_dfrtp_1_mb_h0)}
.param d_m_h1 = {max(0.03, 0.1 / q_amber_dfrtp_1_m_h1)}
.param d_mb_h1 = {max(0.03, 0.1 / q_amber_dfrtp_1_mb_h1)}

vpwr vpwr 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* state l0: CLK = 0, D = 1, S stores 1, the strike sinks charge from S
xs_l0lo low high high 0 0 vpwr vpwr qs_l0lo amber_dfrtp_1
xs_l0hi low high high 0 0 vpwr vpwr qs_l0hi amber_dfrtp_1
.ic v(xs_l0lo.s)={vdd} v(xs_l0lo.sn)=0 v(xs_l0hi.s)={vdd} v(xs_l0hi.sn)=0
is_l0lo xs_l0lo.s 0 EXP(0 {q_amber_dfrtp_1_s_l0 * (1 - d_s_l0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
is_l0hi xs_l0hi.s 0 EXP(0 {q_amber_dfrtp_1_s_l0 * (1 + d_s_l0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state l0: CLK = 0, D = 1, SN stores 0, the strike sources charge into SN
xsn_l0lo low high high 0 0 vpwr vpwr qsn_l0lo amber_dfrtp_1
xsn_l0hi low high high 0 0 vpwr vpwr qsn_l0hi amber_dfrtp_1
.ic v(xsn_l0lo.s)={vdd} v(xsn_l0lo.sn)=0 v(xsn_l0hi.s)={vdd} v(xsn_l0hi.sn)=0
isn_l0lo 0 xsn_l0lo.sn EXP(0 {q_amber_dfrtp_1_sn_l0 * (1 - d_sn_l0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
isn_l0hi 0 xsn_l0hi.sn EXP(0 {q_amber_dfrtp_1_sn_l0 * (1 + d_sn_l0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state l1: CLK = 0, D = 0, S stores 0, the strike sources charge into S
xs_l1lo low low high 0 0 vpwr vpwr qs_l1lo amber_dfrtp_1
xs_l1hi low low high 0 0 vpwr vpwr qs_l1hi amber_dfrtp_1
.ic v(xs_l1lo.s)=0 v(xs_l1lo.sn)={vdd} v(xs_l1hi.s)=0 v(xs_l1hi.sn)={vdd}
is_l1lo 0 xs_l1lo.s EXP(0 {q_amber_dfrtp_1_s_l1 * (1 - d_s_l1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
is_l1hi 0 xs_l1hi.s EXP(0 {q_amber_dfrtp_1_s_l1 * (1 + d_s_l1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state l1: CLK = 0, D = 0, SN stores 1, the strike sinks charge from SN
xsn_l1lo low low high 0 0 vpwr vpwr qsn_l1lo amber_dfrtp_1
xsn_l1hi low low high 0 0 vpwr vpwr qsn_l1hi amber_dfrtp_1
.ic v(xsn_l1lo.s)=0 v(xsn_l1lo.sn)={vdd} v(xsn_l1hi.s)=0 v(xsn_l1hi.sn)={vdd}
isn_l1lo xsn_l1lo.sn 0 EXP(0 {q_amber_dfrtp_1_sn_l1 * (1 - d_sn_l1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
isn_l1hi xsn_l1hi.sn 0 EXP(0 {q_amber_dfrtp_1_sn_l1 * (1 + d_sn_l1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state h0: CLK = 1, D = 1, M stores 0, the strike sources charge into M
xm_h0lo high high high 0 0 vpwr vpwr qm_h0lo amber_dfrtp_1
xm_h0hi high high high 0 0 vpwr vpwr qm_h0hi amber_dfrtp_1
.ic v(xm_h0lo.m)=0 v(xm_h0lo.mb)={vdd} v(xm_h0hi.m)=0 v(xm_h0hi.mb)={vdd}
im_h0lo 0 xm_h0lo.m EXP(0 {q_amber_dfrtp_1_m_h0 * (1 - d_m_h0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
im_h0hi 0 xm_h0hi.m EXP(0 {q_amber_dfrtp_1_m_h0 * (1 + d_m_h0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state h0: CLK = 1, D = 1, MB stores 1, the strike sinks charge from MB
xmb_h0lo high high high 0 0 vpwr vpwr qmb_h0lo amber_dfrtp_1
xmb_h0hi high high high 0 0 vpwr vpwr qmb_h0hi amber_dfrtp_1
.ic v(xmb_h0lo.m)=0 v(xmb_h0lo.mb)={vdd} v(xmb_h0hi.m)=0 v(xmb_h0hi.mb)={vdd}
imb_h0lo xmb_h0lo.mb 0 EXP(0 {q_amber_dfrtp_1_mb_h0 * (1 - d_mb_h0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
imb_h0hi xmb_h0hi.mb 0 EXP(0 {q_amber_dfrtp_1_mb_h0 * (1 + d_mb_h0) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state h1: CLK = 1, D = 0, M stores 1, the strike sinks charge from M
xm_h1lo high low high 0 0 vpwr vpwr qm_h1lo amber_dfrtp_1
xm_h1hi high low high 0 0 vpwr vpwr qm_h1hi amber_dfrtp_1
.ic v(xm_h1lo.m)={vdd} v(xm_h1lo.mb)=0 v(xm_h1hi.m)={vdd} v(xm_h1hi.mb)=0
im_h1lo xm_h1lo.m 0 EXP(0 {q_amber_dfrtp_1_m_h1 * (1 - d_m_h1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
im_h1hi xm_h1hi.m 0 EXP(0 {q_amber_dfrtp_1_m_h1 * (1 + d_m_h1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* state h1: CLK = 1, D = 0, MB stores 0, the strike sources charge into MB
xmb_h1lo high low high 0 0 vpwr vpwr qmb_h1lo amber_dfrtp_1
xmb_h1hi high low high 0 0 vpwr vpwr qmb_h1hi amber_dfrtp_1
.ic v(xmb_h1lo.m)={vdd} v(xmb_h1lo.mb)=0 v(xmb_h1hi.m)={vdd} v(xmb_h1hi.mb)=0
imb_h1lo 0 xmb_h1lo.mb EXP(0 {q_amber_dfrtp_1_mb_h1 * (1 - d_mb_h1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})
imb_h1hi 0 xmb_h1hi.mb EXP(0 {q_amber_dfrtp_1_mb_h1 * (1 + d_mb_h1) * 1e-15 / span} {au_td} {au_tau_r} {au_td} {au_tau_f})

* Run 1 ps past the window, so the end measurement never falls a rounding past the last time point
.tran 0.1p {tstop + 1p} 0 0.1p

.meas tran v_s_l0_lo find v(qs_l0lo) at={tstop}
.meas tran v_s_l0_hi find v(qs_l0hi) at={tstop}
.meas tran v_sn_l0_lo find v(qsn_l0lo) at={tstop}
.meas tran v_sn_l0_hi find v(qsn_l0hi) at={tstop}
.meas tran v_s_l1_lo find v(qs_l1lo) at={tstop}
.meas tran v_s_l1_hi find v(qs_l1hi) at={tstop}
.meas tran v_sn_l1_lo find v(qsn_l1lo) at={tstop}
.meas tran v_sn_l1_hi find v(qsn_l1hi) at={tstop}
.meas tran v_m_h0_lo find v(qm_h0lo) at={tstop}
.meas tran v_m_h0_hi find v(qm_h0hi) at={tstop}
.meas tran v_mb_h0_lo find v(qmb_h0lo) at={tstop}
.meas tran v_mb_h0_hi find v(qmb_h0hi) at={tstop}
.meas tran v_m_h1_lo find v(qm_h1lo) at={tstop}
.meas tran v_m_h1_hi find v(qm_h1hi) at={tstop}
.meas tran v_mb_h1_lo find v(qmb_h1lo) at={tstop}
.meas tran v_mb_h1_hi find v(qmb_h1hi) at={tstop}

.meas tran s_l0_lo_flipped param='v_s_l0_lo > vdd / 2 ? 1 : 0'
.meas tran s_l0_hi_flipped param='v_s_l0_hi > vdd / 2 ? 1 : 0'
.meas tran sn_l0_lo_flipped param='v_sn_l0_lo > vdd / 2 ? 1 : 0'
.meas tran sn_l0_hi_flipped param='v_sn_l0_hi > vdd / 2 ? 1 : 0'
.meas tran s_l1_lo_flipped param='v_s_l1_lo < vdd / 2 ? 1 : 0'
.meas tran s_l1_hi_flipped param='v_s_l1_hi < vdd / 2 ? 1 : 0'
.meas tran sn_l1_lo_flipped param='v_sn_l1_lo < vdd / 2 ? 1 : 0'
.meas tran sn_l1_hi_flipped param='v_sn_l1_hi < vdd / 2 ? 1 : 0'
.meas tran m_h0_lo_flipped param='v_m_h0_lo > vdd / 2 ? 1 : 0'
.meas tran m_h0_hi_flipped param='v_m_h0_hi > vdd / 2 ? 1 : 0'
.meas tran mb_h0_lo_flipped param='v_mb_h0_lo > vdd / 2 ? 1 : 0'
.meas tran mb_h0_hi_flipped param='v_mb_h0_hi > vdd / 2 ? 1 : 0'
.meas tran m_h1_lo_flipped param='v_m_h1_lo < vdd / 2 ? 1 : 0'
.meas tran m_h1_hi_flipped param='v_m_h1_hi < vdd / 2 ? 1 : 0'
.meas tran mb_h1_lo_flipped param='v_mb_h1_lo < vdd / 2 ? 1 : 0'
.meas tran mb_h1_hi_flipped param='v_mb_h1_hi < vdd / 2 ? 1 : 0'
.end
