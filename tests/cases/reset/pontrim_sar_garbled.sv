module pontrim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [7:0] trim,
    output logic       round,
    output logic       cal,
    output logic       short,
    output logic       strobe,
    output logic       done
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
