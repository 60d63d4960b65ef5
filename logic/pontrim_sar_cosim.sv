// vlnggen maps d_cosim pins in the port order of the Verilated header, which
// need not follow the declaration, so the pins are packed into one input and
// one output vector (most significant bit first on the d_cosim instance)
module pontrim_sar_cosim (
    input  logic [2:0]  in,
    output logic [12:0] out
);

    logic [7:0] trim;
    logic       round;
    logic       cal;
    logic       short;
    logic       strobe;
    logic       done;

    pontrim_sar search (
        .clk   (in[0]),
        .rst_n (in[1]),
        .comp  (in[2]),
        .trim  (trim),
        .round (round),
        .cal   (cal),
        .short (short),
        .strobe(strobe),
        .done  (done)
    );

    // trim[7] leaves inverted and pontrim.spice inverts it back, so that every
    // output is 0 in reset. d_cosim starts its outputs at 0, and the shim only
    // reports changes against its own table, which a second run in the same
    // ngspice process inherits from the first.
    assign out = {done, round, strobe, short, cal, ~trim[7], trim[6:0]};

endmodule
