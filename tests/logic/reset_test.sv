// Reset test of the control logic

`timescale 1ns / 1ps

module reset_test;

    localparam int RESET_CYCLES = 8;
    localparam int RELEASE_CYCLES = 60;
    localparam int OUTPUT_BITS = 12;
    localparam int CASES = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic checking = 1'b0;
    int reset_unknowns = 0;
    int checks = 0;

    // Inputs of the two instances: one held at defined levels during reset, one at x
    logic trig_defined = 1'b0;
    logic trig_unknown = 1'bx;
    logic cfg_thr_unknown = 1'bx;
    logic cfg_hyst_unknown = 1'bx;

    logic [OUTPUT_BITS-1:0] outputs_defined, outputs_unknown;
    logic [OUTPUT_BITS-1:0] unknown_bits [CASES];

    hesper_ctrl defined (
        .clk        (clk),
        .rst_n      (rst_n),
        .trig       (trig_defined),
        .cfg_thr_en (1'b1),
        .cfg_hyst_en(1'b0),
        .trim       (outputs_defined[11:6]),
        .thr_en     (outputs_defined[5]),
        .hyst_en    (outputs_defined[4]),
        .cmp_rst    (outputs_defined[3]),
        .int_gate   (outputs_defined[2]),
        .int_rst    (outputs_defined[1]),
        .cal_done   (outputs_defined[0])
    );

    hesper_ctrl unknown (
        .clk        (clk),
        .rst_n      (rst_n),
        .trig       (trig_unknown),
        .cfg_thr_en (cfg_thr_unknown),
        .cfg_hyst_en(cfg_hyst_unknown),
        .trim       (outputs_unknown[11:6]),
        .thr_en     (outputs_unknown[5]),
        .hyst_en    (outputs_unknown[4]),
        .cmp_rst    (outputs_unknown[3]),
        .int_gate   (outputs_unknown[2]),
        .int_rst    (outputs_unknown[1]),
        .cal_done   (outputs_unknown[0])
    );

    always #5 clk = ~clk;

    // Mark every output bit that is x or z
    function automatic logic [OUTPUT_BITS-1:0] unknown_of(input logic [OUTPUT_BITS-1:0] value);
        for (int i = 0; i < OUTPUT_BITS; i++)
            unknown_of[i] = (value[i] !== 1'b0) && (value[i] !== 1'b1);
    endfunction

    // Check on both clock edges and on every output change
    int active_case = 0;
    always @(clk or outputs_defined or outputs_unknown) begin
        if (checking) begin
            #0;
            if (active_case == 0) begin
                unknown_bits[0] |= unknown_of(outputs_defined);
                unknown_bits[1] |= unknown_of(outputs_unknown);
            end else begin
                unknown_bits[2] |= unknown_of(outputs_unknown);
            end
            checks++;
        end
    end

    // Hold reset, then release between edges with the inputs at quiet levels
    task automatic check_reset();
        checks = 0;
        @(posedge clk);
        #0.1 checking = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #2.3;
        trig_defined = 1'b0;
        trig_unknown = 1'b0;
        cfg_thr_unknown = 1'b1;
        cfg_hyst_unknown = 1'b0;
        rst_n = 1'b1;
        repeat (RELEASE_CYCLES) @(posedge clk);
        #1 checking = 1'b0;
    endtask

    // Report one case
    task automatic report(input int index, input string name);
        int count;
        count = $countones(unknown_bits[index]);
        reset_unknowns += count;
        $display("case %s: unknown output bits %b, %s", name, unknown_bits[index], count == 0 ? "pass" : "fail");
    endtask

    initial begin
        foreach (unknown_bits[i]) unknown_bits[i] = '0;
        $display("reset test: outputs checked from the first clock edge after rst_n falls until %0d clocks after release",
                 RELEASE_CYCLES);

        // Power-up reset from time zero, inputs defined in one instance and x in the other
        check_reset();
        $display("power-up reset: %0d checks", checks);
        report(0, "power_up_inputs_defined");
        report(1, "power_up_inputs_unknown");

        // Let the second instance calibrate and open an event gate
        wait (outputs_unknown[0]);
        repeat (20) @(posedge clk);
        #3.1 trig_unknown = 1'b1;
        #50 if (outputs_unknown[2] !== 1'b1) $fatal(1, "reset test: no event gate to interrupt");

        // Reset in the middle of the event with every input going x
        active_case = 1;
        rst_n = 1'b0;
        trig_unknown = 1'bx;
        cfg_thr_unknown = 1'bx;
        cfg_hyst_unknown = 1'bx;
        check_reset();
        $display("reset during an event: %0d checks", checks);
        report(2, "event_reset_inputs_unknown");

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // Stop a hung run
    initial begin
        #100000;
        $fatal(1, "reset test timed out");
    end

endmodule
