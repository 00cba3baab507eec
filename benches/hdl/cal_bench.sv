// Calibration against an exhaustive code sweep

`timescale 1ns / 1ps

module cal_bench #(
    parameter int SAMPLE_WAIT = 4,
    // Outputs whose reset level is high (trim[5], cmp_rst, int_rst) leave
    // inverted and are inverted back by their bridges in the deck, as in
    // ctrl_bench; a test that reads dout directly sets this to zero
    parameter logic [23:0] HIGH_AT_RESET = 24'h80A000
) (
    input  logic [1:0]  din,
    output logic [23:0] dout
);

    logic rst_n, trig;

    `include "bench_clock.svh"
    logic [5:0] ctrl_trim, found, code;
    logic ctrl_thr_en, ctrl_hyst_en, ctrl_cmp_rst, int_gate, int_rst, cal_done;
    logic sweeping, sweep_end, sweep_done, sweep_rst, tripped;
    logic [2:0] wait_count;
    logic [6:0] first_trip, error;

    assign {rst_n, trig} = din;

    hesper_ctrl control (
        .clk        (clk),
        .rst_n      (rst_n),
        .trig       (trig),
        .cfg_thr_en (1'b0),
        .cfg_hyst_en(1'b0),
        .trim       (ctrl_trim),
        .thr_en     (ctrl_thr_en),
        .hyst_en    (ctrl_hyst_en),
        .cmp_rst    (ctrl_cmp_rst),
        .int_gate   (int_gate),
        .int_rst    (int_rst),
        .cal_done   (cal_done)
    );

    // Sweep the codes upwards after the search, under the search's conditions
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweeping   <= 1'b0;
            sweep_end  <= 1'b0;
            sweep_done <= 1'b0;
            sweep_rst  <= 1'b0;
            tripped    <= 1'b0;
            found      <= '0;
            code       <= '0;
            wait_count <= '0;
            first_trip <= 7'd64;
        end else if (sweep_end) begin
            // Raise sweep_done a clock after the last sample, once the error has settled
            sweep_end  <= 1'b0;
            sweep_done <= 1'b1;
        end else if (cal_done && !sweeping && !sweep_done) begin
            found     <= ctrl_trim;
            sweeping  <= 1'b1;
            sweep_rst <= 1'b1;
            code      <= '0;
        end else if (sweeping) begin
            if (sweep_rst) begin
                sweep_rst  <= 1'b0;
                wait_count <= '0;
            end else if (wait_count == 3'(SAMPLE_WAIT - 1)) begin
                // Keep the lowest code that fires, and end the sweep there
                if (trig && !tripped) begin
                    tripped    <= 1'b1;
                    first_trip <= {1'b0, code};
                end
                if (code == 6'd63 || trig) begin
                    sweeping  <= 1'b0;
                    sweep_end <= 1'b1;
                end else begin
                    code      <= code + 1'b1;
                    sweep_rst <= 1'b1;
                end
            end else begin
                wait_count <= wait_count + 1'b1;
            end
        end
    end

    // Compare the search with the last code below the first trip
    always_comb begin
        if ({1'b0, found} + 7'd1 >= first_trip) error = {1'b0, found} + 7'd1 - first_trip;
        else                                    error = first_trip - {1'b0, found} - 7'd1;
        if (error > 7'd63) error = 7'd63;
    end

    // Present the reset levels until the first clock edge, as in ctrl_bench
    logic started = 1'b0;
    always @(posedge clk) started <= 1'b1;

    assign dout = HIGH_AT_RESET ^ (started ? {sweeping ? code : ctrl_trim, 1'b0, 1'b0,
                                              sweeping ? sweep_rst : ctrl_cmp_rst, int_gate, int_rst,
                                              sweep_done, error[5:0], found}
                                           : {6'd32, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 6'd0, 6'd0});

endmodule
