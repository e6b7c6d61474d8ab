// =============================================================================
// thermometer_encoder.sv  bubble-correcting thermometer to binary encoder
// =============================================================================

module thermometer_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [30:0] therm,
    output logic [4:0]  code
);

    // -------------------------------------------------------------------------
    // Majority vote of neighbours
    // -------------------------------------------------------------------------

    // A 1 below bit 0 and a 0 above bit 30 keep the ends of the scale reachable.
    logic [32:0] padded;
    logic [30:0] voted;

    assign padded = {1'b0, therm, 1'b1};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            voted <= '0;
        end else begin
            for (int i = 0; i < 31; i++)
                voted[i] <= (padded[i] & padded[i+1]) | (padded[i] & padded[i+2])
                          | (padded[i+1] & padded[i+2]);
        end
    end

    // -------------------------------------------------------------------------
    // Top of the run of ones
    // -------------------------------------------------------------------------

    // The run is taken from bit 0 upwards, so a bubble left by the vote cuts
    // the code at the bubble instead of OR-ing two positions together.
    logic        ones_below;
    logic [30:0] run;
    logic [30:0] top;
    logic [4:0]  code_next;

    always_comb begin
        ones_below = 1'b1;
        for (int i = 0; i < 31; i++) begin
            ones_below = ones_below & voted[i];
            run[i]     = ones_below;
        end
    end

    assign top = run & ~{1'b0, run[30:1]};

    always_comb begin
        code_next = '0;
        for (int i = 0; i < 31; i++)
            if (top[i])
                code_next = code_next | 5'(i + 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= code_next;
    end

endmodule
