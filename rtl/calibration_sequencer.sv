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
    output logic        cal_done
);

    localparam logic [3:0] NOMINAL_CODE  = 4'd8;
    localparam logic [3:0] FIRST_TRIAL   = 4'b1000;
    localparam logic [6:0] BIAS_WAIT_END = 7'd31;
    localparam logic [6:0] SETTLE_END    = 7'd7;
    localparam logic [6:0] SEARCH_END    = 7'd127;

    // -------------------------------------------------------------------------
    // Run enable
    // -------------------------------------------------------------------------

    // pd clears the sequencer position without a clock edge, because the
    // clock driver stops the clock under pd. Its release is synchronised.
    logic halt;
    logic run_meta;
    logic run_enable;

    assign halt = !rst_n || pd;

    always_ff @(posedge clk or posedge halt) begin
        if (halt)
            {run_enable, run_meta} <= 2'b00;
        else
            {run_enable, run_meta} <= {run_meta, 1'b1};
    end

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

            if (start_rise) begin
                pending  <= 1'b1;
                cal_done <= 1'b0;
            end else if (finish) begin
                pending  <= 1'b0;
                cal_done <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer position
    // -------------------------------------------------------------------------

    // Bias wait, settle and search share one counter. In the search it reads
    // {pass, preamp[2:0], bit step[1:0], phase}.
    logic       searching;
    logic [6:0] count;
    logic [2:0] preamp;
    logic [1:0] bit_step;
    logic       decide;
    logic       last_bit;
    logic       search_begin;

    assign preamp       = count[5:3];
    assign bit_step     = count[2:1];
    assign decide       = searching && count[0];
    assign last_bit     = bit_step == 2'd3;
    assign search_begin = cal_mode && !searching && count == SETTLE_END;
    assign finish       = decide && count == SEARCH_END;

    always_ff @(posedge clk or negedge run_enable) begin
        if (!run_enable) begin
            cal_mode  <= 1'b0;
            searching <= 1'b0;
            count     <= '0;
        end else if (pending) begin
            count <= count + 7'd1;

            if (!cal_mode && count == BIAS_WAIT_END) begin
                cal_mode <= 1'b1;
                count    <= '0;
            end else if (search_begin) begin
                searching <= 1'b1;
                count     <= '0;
            end else if (finish) begin
                cal_mode  <= 1'b0;
                searching <= 1'b0;
                count     <= '0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Trim registers
    // -------------------------------------------------------------------------

    // Each decision lands in the bit under test and sets the next bit, which
    // keeps the comparator's path to the flip-flop short. The comparator comes
    // straight from its SR latch, so the bit read at this edge belongs to the
    // trial written two edges ago.
    logic [7:0][3:0] trim_code;
    logic [1:0]      test_index;
    logic [2:0]      next_preamp;
    logic [7:0]      first_trial;

    assign test_index  = 2'd3 - bit_step;
    assign next_preamp = preamp + 3'd1;

    always_comb begin
        for (int m = 0; m < 8; m++)
            first_trial[m] = (search_begin && m == 0)
                          || (decide && last_bit && !finish && next_preamp == 3'(m));
    end

    for (genvar m = 0; m < 8; m++) begin : preamp_trim
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                trim_code[m] <= NOMINAL_CODE;
            end else if (first_trial[m]) begin
                trim_code[m] <= FIRST_TRIAL;
            end else if (decide && preamp == 3'(m)) begin
                trim_code[m][test_index] <= decision[m];
                if (!last_bit)
                    trim_code[m][test_index - 2'd1] <= 1'b1;
            end
        end
    end

    assign trim = trim_code;

endmodule
