// =============================================================================
// flash_logic_cosim.v  flash_logic behind d_cosim port vectors
// =============================================================================

// The shim that vlnggen builds shifts a plain int and has no wide ports, so
// every port is at most 31 bits wide. Verilator lists ports by width class,
// then in declaration order, and the make rule checks that order.
module flash_logic_cosim (
    input  wire [3:0]  control,
    input  wire [30:0] therm,
    output wire [7:0]  status,
    output wire [15:0] select7,
    output wire [15:0] select6,
    output wire [15:0] select5,
    output wire [15:0] select4,
    output wire [15:0] select3,
    output wire [15:0] select2,
    output wire [15:0] select1,
    output wire [15:0] select0,
    output wire [15:0] trim_high,
    output wire [15:0] trim_low
);

    wire [4:0]   code;
    wire         cal_mode;
    wire         cal_done;
    wire         core_pd;
    wire [127:0] select;
    wire [31:0]  trim;

    flash_logic logic_core (
        .clk       (control[3]),
        .rst_n     (control[2]),
        .pd        (control[1]),
        .cal_start (control[0]),
        .therm     (therm),
        .code      (code),
        .cal_mode  (cal_mode),
        .select    (select),
        .trim      (trim),
        .cal_done  (cal_done),
        .core_pd   (core_pd)
    );

    assign status = {code, cal_mode, cal_done, core_pd};
    assign {select7, select6, select5, select4, select3, select2, select1, select0} = select;
    assign {trim_high, trim_low} = trim;

endmodule
