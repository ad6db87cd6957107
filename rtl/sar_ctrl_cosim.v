// sar_ctrl for d_cosim

// Pack the ports into vectors, because vlnggen reorders ports. The shim built by vlnggen
// masks bits with a 32-bit int, so no vector may be wider than 31 bits; the outputs are
// split in two, and the Makefile checks the order that vlnggen gives them.
module sar_ctrl_cosim (
    input  wire [2:0]  in_bus,
    output wire [22:0] out_analog,
    output wire [10:0] out_data
);

    sar_ctrl control (
        .clk     (in_bus[0]),
        .rst_n   (in_bus[1]),
        .cmp     (in_bus[2]),
        .ph1     (out_analog[0]),
        .ph1e    (out_analog[1]),
        .ph2     (out_analog[2]),
        .rst     (out_analog[3]),
        .cmp_en  (out_analog[4]),
        .up      (out_analog[13:5]),
        .dn      (out_analog[22:14]),
        .data    (out_data[9:0]),
        .valid   (out_data[10])
    );

endmodule
