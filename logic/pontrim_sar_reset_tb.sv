`timescale 1ns / 1ps

module pontrim_sar_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam int  OUTPUTS = 14;
    localparam int  PULSE_EDGE = 40;
    localparam int  RUN_LIMIT = 120;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic comp = 1'b0;
    logic chop = 1'b1;

    // wires, so that an undriven output reads as z
    wire [7:0] trim;
    wire       round;
    wire       cal;
    wire       short;
    wire       strobe;
    wire       done;
    wire       chop_phase;

    logic [OUTPUTS - 1:0] after_power_up = '0;
    logic [OUTPUTS - 1:0] after_pulse = '0;

    pontrim_sar dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .comp      (comp),
        .chop      (chop),
        .trim      (trim),
        .round     (round),
        .cal       (cal),
        .short     (short),
        .strobe    (strobe),
        .done      (done),
        .chop_phase(chop_phase)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // a known decision pattern, so that only the design can make an unknown
    always @(posedge strobe) comp = ~comp;

    function automatic logic [OUTPUTS - 1:0] unknown_bits();
        logic [OUTPUTS - 1:0] outputs;
        logic [OUTPUTS - 1:0] bits;
        outputs = {trim, round, cal, short, strobe, done, chop_phase};
        for (int index = 0; index < OUTPUTS; index++)
            bits[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return bits;
    endfunction

    function automatic int count(input logic [OUTPUTS - 1:0] bits);
        int total;
        total = 0;
        for (int index = 0; index < OUTPUTS; index++)
            total += bits[index];
        return total;
    endfunction

    initial begin
        int waited;
        int before_reset;

        // power-up: rst_n and every flop unknown, clock running
        #(2.25 * PERIOD);
        before_reset = count(unknown_bits());
        if (before_reset == 0)
            $fatal(1, "the outputs did not start unknown");
        rst_n = 1'b0;
        #0.001;
        after_power_up |= unknown_bits();
        repeat (3) @(negedge clk);
        after_power_up |= unknown_bits();

        // short pulse in the third trial, a quarter period long
        rst_n = 1'b1;
        repeat (PULSE_EDGE) @(posedge clk);
        #(0.6 * PERIOD);
        if (cal !== 1'b1 || strobe === 1'bx)
            $fatal(1, "the pulse is not in a calibration");
        rst_n = 1'b0;
        #0.001;
        after_pulse |= unknown_bits();
        #(0.25 * PERIOD);
        after_pulse |= unknown_bits();
        rst_n = 1'b1;

        waited = 0;
        while (done !== 1'b1 && waited < RUN_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        repeat (2) @(negedge clk);
        after_pulse |= unknown_bits();

        $display("unknown_before_reset = %0d", before_reset);
        $display("power_up_unknown = %0d", count(after_power_up));
        $display("pulse_unknown = %0d", count(after_pulse));
        $display("search_done = %0d", done === 1'b1);
        $display("unknown_outputs = %0d", count(after_power_up | after_pulse));
        $finish;
    end

endmodule
