# Cell list with an internal storage node for the deck tests

cell amber_nand2_1 {
    netlist ../cells/amber_nand2_1.sp
    kind nand2
    inputs {A B}
    outputs Y
    storage {Y MID}
    state b00 -inputs {A 0 B 0} -holds {Y 1}
    state b11 -inputs {A 1 B 1} -holds {Y 0 MID 0}
    strike b00 Y -expect flip
    strike b11 Y -expect flip
    strike b11 MID -expect flip
    strike b11 {Y MID} -expect flip
}
