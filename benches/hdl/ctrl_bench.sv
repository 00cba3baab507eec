// Control logic for transistor benches

`timescale 1ns / 1ps

// Pack the ports into one vector each for d_cosim
module ctrl_bench #(
    // Outputs whose reset level is high (trim[5], cmp_rst, int_rst) leave
    // inverted and are inverted back by their bridges in the deck. Before
    // the logic first runs, the co-simulator's outputs read low and every
    // bridge then drives its low level, so the analog operating point at
    // time zero sees the reset levels.
    parameter logic [11:0] HIGH_AT_RESET = 12'h80A
) (
    input  logic [3:0]  din,
    output logic [11:0] dout
);

    logic rst_n;
    assign rst_n = din[3];

    `include "bench_clock.svh"

    logic [5:0] trim;
    logic thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done;

    hesper_ctrl control (
        .clk        (clk),
        .rst_n      (rst_n),
        .trig       (din[2]),
        .cfg_thr_en (din[1]),
        .cfg_hyst_en(din[0]),
        .trim       (trim),
        .thr_en     (thr_en),
        .hyst_en    (hyst_en),
        .cmp_rst    (cmp_rst),
        .int_gate   (int_gate),
        .int_rst    (int_rst),
        .cal_done   (cal_done)
    );

    // Present the reset levels until the first clock edge has clocked the reset
    // in, so the analog operating point at time zero sees the integrator in reset
    logic started = 1'b0;
    always @(posedge clk) started <= 1'b1;

    assign dout = HIGH_AT_RESET ^ (started ? {trim, thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done}
                                           : {6'd32, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0});

endmodule
