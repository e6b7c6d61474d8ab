// =============================================================================
// calibration_sequencer.sv  two-pass binary search of preamp trim codes
// =============================================================================

module calibration_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal_start,
    input  logic [7:0]  decision,
    output logic        cal_mode,
    output logic [31:0] trim,
    output logic        cal_done,
    output logic        core_pd
);

    localparam logic [3:0] NOMINAL_CODE = 4'd8;
    localparam logic [3:0] FIRST_TRIAL  = 4'b1000;
    localparam logic [4:0] BIAS_WAIT    = 5'd24;
    localparam logic [4:0] SETTLE       = 5'd8;
    localparam logic [1:0] LAST_PHASE   = 2'd2;

    // -------------------------------------------------------------------------
    // Start request
    // -------------------------------------------------------------------------

    // start_previous is reset low, so a cal_start held high through reset is
    // taken as a rising edge.
    logic start_meta;
    logic start_sync;
    logic start_previous;
    logic start_rise;
    logic pending;
    logic finish;

    assign start_rise = start_sync && !start_previous;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta     <= 1'b0;
            start_sync     <= 1'b0;
            start_previous <= 1'b0;
            pending        <= 1'b0;
            cal_done       <= 1'b0;
        end else begin
            start_meta     <= cal_start;
            start_sync     <= start_meta;
            start_previous <= start_sync;

            if (start_rise && !pending) begin
                pending  <= 1'b1;
                cal_done <= 1'b0;
            end else if (finish) begin
                pending  <= 1'b0;
                cal_done <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Core power-down
    // -------------------------------------------------------------------------

    // The core stays powered from reset until the start request has passed
    // its synchroniser, and through a whole calibration, so PD raised in
    // that time takes effect when the calibration ends. core_pd is not
    // registered, so the wake chain outlasts the synchroniser by one clock
    // and the hold passes to pending with the other input steady, free of
    // glitches.
    logic [3:0] wake;
    logic       hold_power;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake <= '0;
        else
            wake <= {wake[2:0], 1'b1};
    end

    assign hold_power = !wake[3] || pending;
    assign core_pd    = pd && !hold_power;

    // -------------------------------------------------------------------------
    // Sequencer position
    // -------------------------------------------------------------------------

    // A trial code written at edge k is decided by the comparator at k+2 and
    // read from its SR latch at k+3, which also writes the next trial.
    typedef enum logic [1:0] {IDLE, BIAS, SETTLING, SEARCH} state_t;

    state_t     state;
    logic [4:0] count;
    logic [1:0] phase;
    logic [1:0] bit_step;
    logic       group;
    logic       pass;
    logic       decide;
    logic       last_bit;
    logic       search_begin;

    assign decide       = state == SEARCH && phase == LAST_PHASE;
    assign last_bit     = bit_step == 2'd3;
    assign search_begin = state == SETTLING && count == SETTLE - 5'd1;
    assign finish       = decide && last_bit && group && pass;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            count    <= '0;
            phase    <= '0;
            bit_step <= '0;
            group    <= 1'b0;
            pass     <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    count <= '0;
                    if (pending)
                        state <= BIAS;
                end

                BIAS: begin
                    count <= count + 5'd1;
                    if (count == BIAS_WAIT - 5'd1) begin
                        state <= SETTLING;
                        count <= '0;
                    end
                end

                SETTLING: begin
                    count <= count + 5'd1;
                    if (search_begin) begin
                        state    <= SEARCH;
                        phase    <= '0;
                        bit_step <= '0;
                        group    <= 1'b0;
                        pass     <= 1'b0;
                    end
                end

                SEARCH: begin
                    phase <= decide ? 2'd0 : phase + 2'd1;
                    if (decide) begin
                        bit_step <= bit_step + 2'd1;
                        if (last_bit) begin
                            group <= !group;
                            if (group)
                                pass <= !pass;
                        end
                        if (finish)
                            state <= IDLE;
                    end
                end
            endcase
        end
    end

    assign cal_mode = state == SETTLING || state == SEARCH;

    // -------------------------------------------------------------------------
    // Trim registers
    // -------------------------------------------------------------------------

    // Preamps 0, 2, 4 and 6 form group 0, the odd ones group 1. Each decision
    // lands in the bit under test and sets the next bit, which keeps the
    // comparator's path to the flip-flop short.
    logic [7:0][3:0] trim_code;
    logic [1:0]      test_index;
    logic            next_group;
    logic [7:0]      first_trial;
    logic [7:0]      in_group;

    assign test_index = 2'd3 - bit_step;
    assign next_group = !group;

    always_comb begin
        for (int m = 0; m < 8; m++) begin
            in_group[m]    = m[0] == group;
            first_trial[m] = (search_begin && m[0] == 1'b0)
                          || (decide && last_bit && !finish && m[0] == next_group);
        end
    end

    for (genvar m = 0; m < 8; m++) begin : preamp_trim
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                trim_code[m] <= NOMINAL_CODE;
            end else if (first_trial[m]) begin
                trim_code[m] <= FIRST_TRIAL;
            end else if (decide && in_group[m]) begin
                trim_code[m][test_index] <= decision[m];
                if (!last_bit)
                    trim_code[m][test_index - 2'd1] <= 1'b1;
            end
        end
    end

    assign trim = trim_code;

endmodule
