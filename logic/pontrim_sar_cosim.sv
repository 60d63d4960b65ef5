// vlnggen maps d_cosim pins in the port order of the Verilated header, which
// need not follow the declaration, so the pins are packed into one input and
// one output vector (most significant bit first on the d_cosim instance)
module pontrim_sar_cosim (
    input  logic [3:0]  in,
    output logic [13:0] out
);

    logic [7:0] trim;
    logic       round;
    logic       cal;
    logic       short;
    logic       strobe;
    logic       done;
    logic       chop_phase;

    pontrim_sar search (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .comp      (in[2]),
        .chop      (in[3]),
        .trim      (trim),
        .round     (round),
        .cal       (cal),
        .short     (short),
        .strobe    (strobe),
        .done      (done),
        .chop_phase(chop_phase)
    );

    // trim[7] leaves inverted and pontrim.spice inverts it back, so that every
    // output is 0 in reset. d_cosim starts its outputs at 0, and the shim only
    // reports changes against its own table, which a second run in the same
    // ngspice process inherits from the first.
    assign out = {chop_phase, done, round, strobe, short, cal, ~trim[7], trim[6:0]};

endmodule
