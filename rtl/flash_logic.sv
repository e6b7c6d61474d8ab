// =============================================================================
// flash_logic.sv  calibration sequencer, trim decoders and output encoder
// =============================================================================

module flash_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         pd,
    input  logic         cal_start,
    input  logic [30:0]  therm,
    output logic [4:0]   code,
    output logic         cal_mode,
    output logic [127:0] select,
    output logic [31:0]  trim,
    output logic         cal_done,
    output logic         core_pd
);

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic reset_meta;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            {reset_n, reset_meta} <= 2'b00;
        else
            {reset_n, reset_meta} <= {reset_meta, 1'b1};
    end

    // -------------------------------------------------------------------------
    // Calibration
    // -------------------------------------------------------------------------

    // Preamp m is judged on comparator 4m+2, which is thermometer bit 4m+1.
    logic [7:0] decision;

    always_comb begin
        for (int m = 0; m < 8; m++)
            decision[m] = therm[4*m + 1];
    end

    calibration_sequencer sequencer (
        .clk       (clk),
        .rst_n     (reset_n),
        .pd        (pd),
        .cal_start (cal_start),
        .decision  (decision),
        .cal_mode  (cal_mode),
        .trim      (trim),
        .cal_done  (cal_done),
        .core_pd   (core_pd)
    );

    // -------------------------------------------------------------------------
    // Tap select decoders
    // -------------------------------------------------------------------------

    // Decoded straight from the trim registers, so a select line follows its
    // code within the same cycle. Lines may glitch while a code changes.
    always_comb begin
        for (int m = 0; m < 8; m++)
            for (int c = 0; c < 16; c++)
                select[16*m + c] = trim[4*m +: 4] == 4'(c);
    end

    // -------------------------------------------------------------------------
    // Output encoder
    // -------------------------------------------------------------------------

    thermometer_encoder encoder (
        .clk   (clk),
        .rst_n (reset_n),
        .therm (therm),
        .code  (code)
    );

endmodule
