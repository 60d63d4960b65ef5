module pontrim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic       chop,
    output logic [7:0] trim,
    output logic       round,
    output logic       cal,
    output logic       short,
    output logic       strobe,
    output logic       done,
    output logic       chop_phase
);

    localparam int SETTLE_CYCLES = 8;
    localparam int TRIAL_CYCLES = 10;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        TRIAL,
        FINISH
    } state_t;

    state_t     state;
    logic [3:0] phase;
    logic [7:0] mask;
    logic       sync_first;
    logic       sync_reset_n;
    logic       chop_first;
    logic       chop_sync;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first   <= 1'b0;
            sync_reset_n <= 1'b0;
        end else begin
            sync_first   <= 1'b1;
            sync_reset_n <= sync_first;
        end
    end

    // search sequence
    always_ff @(posedge clk or negedge sync_reset_n) begin
        if (!sync_reset_n) begin
            state  <= IDLE;
            phase  <= '0;
            mask   <= 8'h80;
            trim   <= 8'h80;
            round  <= 1'b0;
            cal    <= 1'b0;
            short  <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    phase <= '0;
                    mask  <= 8'h80;
                    trim  <= 8'h80;
                    round <= 1'b1;
                    cal   <= 1'b1;
                    short <= 1'b1;
                end

                // the settle ends on edge 0 of the first trial, whose bit is already set
                SETTLE: begin
                    if (phase == 4'(SETTLE_CYCLES - 1)) begin
                        state <= TRIAL;
                        phase <= '0;
                    end else begin
                        phase <= phase + 4'd1;
                    end
                end

                TRIAL: begin
                    phase <= phase + 4'd1;
                    if (phase == 4'd0)
                        short <= 1'b0;
                    if (phase == 4'(TRIAL_CYCLES - 2))
                        strobe <= 1'b1;
                    if (phase == 4'(TRIAL_CYCLES - 1)) begin
                        strobe <= 1'b0;
                        phase  <= '0;
                        mask   <= mask >> 1;
                        trim   <= (comp ? trim & ~mask : trim) | (mask >> 1);
                        if (mask[0]) begin
                            state <= FINISH;
                            round <= 1'b0;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            short <= 1'b1;
                        end
                    end
                end

                FINISH: ;
            endcase
        end
    end

    // chop synchroniser
    always_ff @(posedge clk or negedge sync_reset_n) begin
        if (!sync_reset_n) begin
            chop_first <= 1'b0;
            chop_sync  <= 1'b0;
        end else begin
            chop_first <= chop;
            chop_sync  <= chop_first;
        end
    end

    // chop phase, cleared on every edge that does not toggle it so that it never
    // stays in the crossed state, where the trim acts with the opposite sign
    always_ff @(posedge clk or negedge sync_reset_n) begin
        if (!sync_reset_n)
            chop_phase <= 1'b0;
        else
            chop_phase <= chop_sync && done ? !chop_phase : 1'b0;
    end

endmodule
