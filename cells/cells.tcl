# amber cell list

cell amber_inv_1 {
    netlist amber_inv_1.sp
    kind inverter
    inputs A
    outputs Y
    function Y !A
    drive 1
    storage Y
    state a0 -inputs {A 0} -holds {Y 1}
    state a1 -inputs {A 1} -holds {Y 0}
    strike a0 Y -expect flip
    strike a1 Y -expect flip
}

cell amber_inv_4 {
    netlist amber_inv_4.sp
    kind inverter
    inputs A
    outputs Y
    function Y !A
    drive 4
    storage Y
    state a0 -inputs {A 0} -holds {Y 1}
    state a1 -inputs {A 1} -holds {Y 0}
    strike a0 Y -expect flip
    strike a1 Y -expect flip
}

cell amber_nand2_1 {
    netlist amber_nand2_1.sp
    kind nand2
    inputs {A B}
    outputs Y
    function Y !(A&B)
    drive 1
    storage Y
    state b00 -inputs {A 0 B 0} -holds {Y 1}
    state b01 -inputs {A 0 B 1} -holds {Y 1}
    state b10 -inputs {A 1 B 0} -holds {Y 1}
    state b11 -inputs {A 1 B 1} -holds {Y 0}
    strike b00 Y -expect flip
    strike b01 Y -expect flip
    strike b10 Y -expect flip
    strike b11 Y -expect flip
}

cell amber_nor2_1 {
    netlist amber_nor2_1.sp
    kind nor2
    inputs {A B}
    outputs Y
    function Y !(A|B)
    drive 1
    storage Y
    state n00 -inputs {A 0 B 0} -holds {Y 1}
    state n01 -inputs {A 0 B 1} -holds {Y 0}
    state n10 -inputs {A 1 B 0} -holds {Y 0}
    state n11 -inputs {A 1 B 1} -holds {Y 0}
    strike n00 Y -expect flip
    strike n01 Y -expect flip
    strike n10 Y -expect flip
    strike n11 Y -expect flip
}

cell amber_buf_1 {
    netlist amber_buf_1.sp
    kind buffer
    inputs A
    outputs Y
    function Y A
    drive 1
    storage {N Y}
    state a0 -inputs {A 0} -holds {N 1 Y 0}
    state a1 -inputs {A 1} -holds {N 0 Y 1}
    strike a0 N -expect flip
    strike a0 Y -expect flip
    strike a1 N -expect flip
    strike a1 Y -expect flip
}

cell amber_dlatch_1 {
    netlist amber_dlatch_1.sp
    kind latch
    inputs {D GATE}
    outputs Q
    drive 1
    storage {M MB Q}
    register latch -enable GATE -data_in D
    loop latch {M MB}
    phase gate_low -closed latch
    phase gate_high -closed {}
    state q0 -inputs {D 1 GATE 0} -holds {M 0 MB 1 Q 0} -phase gate_low
    state q1 -inputs {D 0 GATE 0} -holds {M 1 MB 0 Q 1} -phase gate_low
    state t0 -inputs {D 0 GATE 1} -holds {M 0 MB 1 Q 0} -phase gate_high
    state t1 -inputs {D 1 GATE 1} -holds {M 1 MB 0 Q 1} -phase gate_high
    arc GATE rise -state q0 -type rising_edge
    arc GATE rise -state q1 -type rising_edge
    arc D rise -state t0 -type combinational
    arc D fall -state t1 -type combinational
    constraint setup_falling D rise -related GATE -state t0
    constraint setup_falling D fall -related GATE -state t1
    constraint hold_falling D rise -related GATE -state t0
    constraint hold_falling D fall -related GATE -state t1
    pulse GATE high -state q0
    strike q0 M -expect flip
    strike q0 MB -expect flip
    strike q1 M -expect flip
    strike q1 MB -expect flip
}

cell amber_dfrtp_1 {
    netlist amber_dfrtp_1.sp
    kind flip-flop
    inputs {CLK D RESET_B}
    outputs Q
    drive 1
    storage {M MB S SN Q}
    register ff -next_state D -clocked_on CLK -clear !RESET_B
    loop master {M MB}
    loop slave {S SN}
    phase clk_low -closed slave
    phase clk_high -closed master
    state l0 -inputs {CLK 0 D 1 RESET_B 1} -holds {M 1 MB 0 S 1 SN 0 Q 0} -phase clk_low
    state l1 -inputs {CLK 0 D 0 RESET_B 1} -holds {M 0 MB 1 S 0 SN 1 Q 1} -phase clk_low
    state h0 -inputs {CLK 1 D 1 RESET_B 1} -holds {M 0 MB 1 S 1 SN 0 Q 0} -phase clk_high
    state h1 -inputs {CLK 1 D 0 RESET_B 1} -holds {M 1 MB 0 S 0 SN 1 Q 1} -phase clk_high
    state s0 -inputs {CLK 0 D 0 RESET_B 1} -holds {M 0 MB 1 S 1 SN 0 Q 0} -phase clk_low
    state s1 -inputs {CLK 0 D 1 RESET_B 1} -holds {M 1 MB 0 S 0 SN 1 Q 1} -phase clk_low
    state r0 -inputs {CLK 0 D 1 RESET_B 0} -holds {M 1 MB 1 S 1 SN 0 Q 0} -phase clk_low
    arc CLK rise -state l0 -type rising_edge
    arc CLK rise -state l1 -type rising_edge
    # Time the clear with CLK high, where RESET_B reaches Q through the master and the open slave
    arc RESET_B fall -state h1 -type clear
    constraint setup_rising D rise -related CLK -state s0
    constraint setup_rising D fall -related CLK -state s1
    constraint hold_rising D fall -related CLK -state l0
    constraint hold_rising D rise -related CLK -state l1
    constraint recovery_rising RESET_B rise -related CLK -state r0
    constraint removal_rising RESET_B rise -related CLK -state r0
    pulse CLK high -state l0
    pulse CLK low -state h0
    pulse RESET_B low -state l1
    strike l0 S -expect flip
    strike l0 SN -expect flip
    strike l1 S -expect flip
    strike l1 SN -expect flip
    strike h0 M -expect flip
    strike h0 MB -expect flip
    strike h1 M -expect flip
    strike h1 MB -expect flip
}

cell amber_dice_1 {
    netlist amber_dice_1.sp
    kind latch
    inputs {D GATE}
    outputs Q
    drive 1
    storage {X1 X2 X3 X4 Q}
    register latch -enable GATE -data_in D
    loop dice {X1 X2 X3 X4}
    phase gate_low -closed dice
    phase gate_high -closed {}
    state q0 -inputs {D 1 GATE 0} -holds {X1 0 X2 1 X3 0 X4 1 Q 0} -phase gate_low
    state q1 -inputs {D 0 GATE 0} -holds {X1 1 X2 0 X3 1 X4 0 Q 1} -phase gate_low
    state t0 -inputs {D 0 GATE 1} -holds {X1 0 X2 1 X3 0 X4 1 Q 0} -phase gate_high
    state t1 -inputs {D 1 GATE 1} -holds {X1 1 X2 0 X3 1 X4 0 Q 1} -phase gate_high
    arc GATE rise -state q0 -type rising_edge
    arc GATE rise -state q1 -type rising_edge
    arc D rise -state t0 -type combinational
    arc D fall -state t1 -type combinational
    constraint setup_falling D rise -related GATE -state t0
    constraint setup_falling D fall -related GATE -state t1
    constraint hold_falling D rise -related GATE -state t0
    constraint hold_falling D fall -related GATE -state t1
    pulse GATE high -state q0
    strike q0 X1 -expect hold
    strike q0 X2 -expect hold
    strike q0 X3 -expect hold
    strike q0 X4 -expect hold
    strike q0 {X1 X2} -expect flip
    strike q0 {X2 X3} -expect hold
    strike q0 {X3 X4} -expect flip
    strike q0 {X4 X1} -expect hold
    strike q0 {X1 X3} -expect flip
    strike q0 {X2 X4} -expect flip
    strike q1 X1 -expect hold
    strike q1 X2 -expect hold
    strike q1 X3 -expect hold
    strike q1 X4 -expect hold
    strike q1 {X1 X2} -expect hold
    strike q1 {X2 X3} -expect flip
    strike q1 {X3 X4} -expect hold
    strike q1 {X4 X1} -expect flip
    strike q1 {X1 X3} -expect flip
    strike q1 {X2 X4} -expect flip
}
