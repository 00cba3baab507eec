// Control logic test

`timescale 1ns / 1ps

module ctrl_test;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trig_cmp = 1'b0;
    logic pulse = 1'b0;
    logic cfg_thr_en = 1'b1;
    logic cfg_hyst_en = 1'b1;
    logic [5:0] trim;
    logic thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done;
    logic [23:0] cal_out;
    int trip_code;
    int failures = 0;
    int passes = 0;
    real gate_start, gate_length;

    // Comparator stand-in that fires above a trip code, cleared by its reset,
    // with 3 of 16 samples flipped during calibration while noisy is set, or
    // firing on every other sample while alternate is set
    logic trig;
    logic noisy = 1'b0;
    logic alternate = 1'b0;
    logic [15:0] lfsr = 16'hace1;
    int samples = 0;
    always_comb trig = pulse | trig_cmp;
    always @(negedge cmp_rst) if (!cal_done) samples++;
    always @(posedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        if (alternate)
            trig_cmp <= !cmp_rst && samples[0];
        else
            trig_cmp <= (!cmp_rst && (int'(trim) > trip_code)) ^ (noisy && !cal_done && !cmp_rst && lfsr[3:0] < 4'd3);
    end

    hesper_ctrl dut (.*);

    logic [5:0] cal_trim;
    always_comb cal_trim = cal_out[23:18];
    logic cal_trig;
    always @(posedge clk) cal_trig <= !cal_out[15] && (int'(cal_trim) > trip_code);
    cal_bench #(.HIGH_AT_RESET(24'h0)) sweep (.din({rst_n, cal_trig}), .dout(cal_out));

    always #5 clk = ~clk;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end else begin
            passes++;
            $display("ok   %s", what);
        end
    endtask

    // Run one calibration against a known trip code
    task automatic calibrate(input int trip, input int expected);
        trip_code = trip;
        rst_n = 1'b0;
        samples = 0;
        #23 rst_n = 1'b1;
        check(int_rst && !int_gate && !thr_en && !hyst_en && !cal_done, "controls held after reset");
        wait (cal_done);
        #0.1;
        check(int'(trim) == expected, $sformatf("trip %0d gives code %0d (want %0d)", trip, trim, expected));
        check(thr_en && hyst_en, "enables follow configuration after calibration");
        wait (cal_out[12]);
        check(cal_out[11:6] <= 1, $sformatf("trip %0d: search within 1 LSB of sweep (%0d)", trip, cal_out[11:6]));
    endtask

    initial begin
        // Clean comparator: every vote ends after 8 equal samples
        calibrate(20, 20);
        check(samples == 48, $sformatf("clean votes end early, %0d samples", samples));
        calibrate(40, 40);
        calibrate(-5, 0);
        calibrate(70, 63);

        // Vote through a noisy comparator
        noisy = 1'b1;
        calibrate(27, 27);
        calibrate(44, 44);
        noisy = 1'b0;

        // Alternating comparator: every vote runs to its 15th sample, and odd
        // samples fire, so bits 5, 3 and 1 clear
        alternate = 1'b1;
        calibrate(0, 21);
        check(samples == 90, $sformatf("split votes run to the end, %0d samples", samples));
        alternate = 1'b0;
        trip_code = 63;

        // Time an event gate from its trig edge
        #200;
        check(int_rst && !int_gate, "armed channel holds the integrator in reset");
        #3.3 pulse = 1'b1;
        #0.1 check(int_gate && !int_rst, "trig opens the gate and releases the reset at once");
        gate_start = $realtime - 0.1;
        #40 pulse = 1'b0;
        wait (!int_gate);
        gate_length = $realtime - gate_start;
        check(gate_length > 310.0 && gate_length <= 330.0, $sformatf("event gate %.1f ns", gate_length));
        check(!int_rst, "vint held after the gate");
        #70 check(!int_rst, "hold lasts 8 clocks");
        #30 check(int_rst, "reset asserted after the hold");
        #100 pulse = 1'b1;
        #0.1 check(int_gate, "second event opens the gate");
        #50 pulse = 1'b0;

        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0) $fatal(1, "control logic test failed");
        $finish;
    end

    // Stop a hung run
    initial begin
        #200000;
        $fatal(1, "control logic test timed out");
    end

endmodule
