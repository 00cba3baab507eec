// Control logic around the channel model

`timescale 1ns / 1ps

module logic_bench;

    localparam int SAMPLE_WAIT = 4;
    localparam int CLEAN_SAMPLES = 48;
    localparam real GATE_NS = 320.0;
    localparam real VINT_PER_PC = 1.67e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cfg_thr_en = 1'b0;
    logic cfg_hyst_en = 1'b0;
    logic trig;
    logic [5:0] trim;
    logic thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done;

    string case_name;
    int expected_code;
    int failures = 0;
    int sweep_code = -2;
    bit sweep_done = 1'b0;

    hesper_ctrl control (.*);

    hesper_trim_model model (
        .trim    (trim),
        .thr_en  (thr_en),
        .hyst_en (hyst_en),
        .cmp_rst (cmp_rst),
        .int_gate(int_gate),
        .int_rst (int_rst),
        .trig    (trig)
    );

    // Second model for the exhaustive sweep, stepped by the bench with its input quiet
    logic [5:0] sweep_trim = 6'd0;
    logic sweep_rst = 1'b1;
    logic sweep_trig;

    hesper_trim_model reference (
        .trim    (sweep_trim),
        .thr_en  (1'b0),
        .hyst_en (1'b0),
        .cmp_rst (sweep_rst),
        .int_gate(1'b0),
        .int_rst (1'b1),
        .trig    (sweep_trig)
    );

    always #5 clk = ~clk;

    // Report one check
    task automatic check(input bit ok, input string what);
        if (ok) begin
            $display("  ok    %s", what);
        end else begin
            failures++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Count the samples of a calibration from the falling edges of cmp_rst
    int samples = 0;
    always @(negedge cmp_rst) if (rst_n && !cal_done) samples++;

    // Flag unknown outputs once the first clock edge has clocked the reset in.
    // The reduction XOR stands in for $isunknown, which Icarus 13 gets wrong on
    // a concatenation.
    bit started = 1'b0;
    int unknown_outputs = 0;
    initial @(posedge clk) #0.1 started = 1'b1;
    always @(clk or trim or thr_en or hyst_en or cmp_rst or int_gate or int_rst or cal_done) begin
        #0;
        if (started && (^{trim, thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done}) === 1'bx) begin
            if (unknown_outputs == 0)
                $display("  unknown output at %.1f ns: trim %b, thr_en %b, hyst_en %b, cmp_rst %b, int_gate %b, int_rst %b, cal_done %b",
                         $realtime, trim, thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done);
            unknown_outputs++;
        end
    end

    // Flag an enable that rises before calibration has finished
    int early_enables = 0;
    always @(clk or thr_en or hyst_en) begin
        #0;
        if (started && !cal_done && (thr_en !== 1'b0 || hyst_en !== 1'b0))
            early_enables++;
    end

    // Time every integrator gate and the vint step it leaves
    int gates = 0;
    int calibration_gates = 0;
    real gate_start, gate_length, vint_before, vint_step;
    always @(posedge int_gate) begin
        gates++;
        if (!cal_done) calibration_gates++;
        gate_start = $realtime;
        vint_before = model.vint;
    end
    always @(negedge int_gate) begin
        gate_length = $realtime - gate_start;
        #20 vint_step = vint_before - model.vint;
    end

    // Time the rising edges of trig
    int trig_edges = 0;
    real last_trig;
    always @(posedge trig) begin
        trig_edges++;
        last_trig = $realtime;
    end

    // Step the reference model through every code as the search samples it
    task automatic sweep();
        int highest = -1;
        for (int code = 0; code < 64; code++) begin
            @(posedge clk);
            sweep_trim = 6'(code);
            sweep_rst = 1'b1;
            @(posedge clk);
            sweep_rst = 1'b0;
            repeat (2 * SAMPLE_WAIT) @(posedge clk);
            if (sweep_trig === 1'b0) highest = code;
            else if (sweep_trig !== 1'b1) check(1'b0, $sformatf("sweep: unknown trig at code %0d", code));
        end
        sweep_rst = 1'b1;
        sweep_code = highest;
        sweep_done = 1'b1;
    endtask

    // Pulse rst_n, releasing it between clock edges
    task automatic reset(input real low_ns);
        rst_n = 1'b0;
        #(low_ns);
        @(posedge clk);
        #3.7 rst_n = 1'b1;
        samples = 0;
    endtask

    // Wait for cal_done, giving up after a bound
    task automatic wait_calibration(output bit done);
        done = 1'b0;
        fork
            begin
                wait (cal_done === 1'b1);
                done = 1'b1;
            end
            #20000;
        join_any
        disable fork;
        check(done, "calibration finishes");
    endtask

    // Compare the calibrated code with the sweep
    task automatic check_code(input string what);
        int error;
        wait (sweep_done);
        error = int'(trim) - sweep_code;
        if (error < 0) error = -error;
        check(error <= 1, $sformatf("%s: code %0d against sweep %0d", what, trim, sweep_code));
    endtask

    // Wait for int_gate to reach a level, giving up after a bound
    task automatic wait_gate(input logic level, input real bound_ns, output bit reached);
        reached = 1'b0;
        fork
            begin
                wait (int_gate === level);
                reached = 1'b1;
            end
            #(bound_ns);
        join_any
        disable fork;
    endtask

    // Check one event gate, open or still to come, against the charge it should hold
    task automatic check_event(input real charge_pc, input string what);
        real expected;
        bit opened, closed;
        wait_gate(1'b1, 1000.0, opened);
        check(opened, $sformatf("%s: gate opens", what));
        if (!opened) return;
        wait_gate(1'b0, 1000.0, closed);
        check(closed, $sformatf("%s: gate closes", what));
        if (!closed) return;
        #30;
        expected = VINT_PER_PC * charge_pc;
        check(gate_length > GATE_NS - 10.0 && gate_length <= GATE_NS + 10.0,
              $sformatf("%s: gate %.1f ns", what, gate_length));
        check(vint_step > 0.5 * expected && vint_step < 1.5 * expected,
              $sformatf("%s: vint step %.2f mV for %.2f mV", what, 1e3 * vint_step, 1e3 * expected));
    endtask

    // Run the calibration cases
    task automatic calibration_case();
        bit done;
        reset(20.0);
        wait_calibration(done);
        if (!done) return;
        wait (sweep_done);
        check(sweep_code == expected_code,
              $sformatf("model sweep gives code %0d (offset set for %0d)", sweep_code, expected_code));
        check_code("search");
        check(samples == CLEAN_SAMPLES, $sformatf("every vote ends after its majority, %0d samples", samples));
        check(calibration_gates == 1, $sformatf("one pedestal gate during calibration, %0d", calibration_gates));
    endtask

    // Photoelectron during the last vote, which the majority must outvote
    task automatic pulse_case(input real charge_pc);
        bit done;
        reset(20.0);
        wait (control.bit_index == 3'd0);
        @(negedge cmp_rst);
        #2 model.pulse(charge_pc);
        $display("  pulse of %.2f pC at %.1f ns during the vote of trim bit 0", charge_pc, $realtime);
        wait_calibration(done);
        if (!done) return;
        $display("  code %0d after %0d samples", trim, samples);
        check(calibration_gates == 1, $sformatf("the pulse opens no event gate, %0d gates", calibration_gates));
        check_code("search with a photoelectron in its last vote");
    endtask

    // Large pulses during the MSB vote, which clear the bit once they hold trig
    // high for a majority of its samples; a new reset repeats the search
    task automatic early_pulse_case(input real charge_pc, input int count);
        bit done;
        reset(20.0);
        @(negedge cmp_rst);
        #2;
        $display("  %0d pulse(s) of %.2f pC, 150 ns apart, from %.1f ns at the first sample of trim bit 5",
                 count, charge_pc, $realtime);
        fork
            repeat (count) begin
                model.pulse(charge_pc);
                #150;
            end
        join_none
        wait_calibration(done);
        if (!done) return;
        $display("  code %0d after %0d samples", trim, samples);
        check(calibration_gates == 1, $sformatf("the pulse opens no event gate, %0d gates", calibration_gates));
        #3000;
        calibration_gates = 0;
        reset(100.0);
        wait_calibration(done);
        if (!done) return;
        check_code("search repeated after a new reset");
        check(calibration_gates == 1, $sformatf("one pedestal gate, %0d", calibration_gates));
    endtask

    // Reset while an event gate is open
    task automatic event_reset_case();
        bit done;
        cfg_thr_en = 1'b1;
        cfg_hyst_en = 1'b1;
        reset(20.0);
        wait_calibration(done);
        if (!done) return;
        check_code("first search");
        #500 model.pulse(200.0);
        #150;
        check(int_gate === 1'b1 && int_rst === 1'b0, "200 pC opens the gate");
        rst_n = 1'b0;
        #1;
        check(trim == 6'd32 && !thr_en && !hyst_en && cmp_rst && !int_gate && int_rst && !cal_done,
              $sformatf("reset levels 1 ns after rst_n falls (trim %0d, enables %b%b, cmp_rst %b, gate %b, int_rst %b, cal_done %b)",
                        trim, thr_en, hyst_en, cmp_rst, int_gate, int_rst, cal_done));
        #1500;
        check(!int_gate && int_rst && !trig, "gate closed, integrator reset and trig low through the reset");
        gates = 0;
        calibration_gates = 0;
        reset(0.0);
        wait_calibration(done);
        if (!done) return;
        check_code("search after the reset");
        check(calibration_gates == 1, $sformatf("one pedestal gate, %0d", calibration_gates));
        #500 model.pulse(10.0);
        check_event(10.0, "10 pC after the new search");
        check(gates == 2, $sformatf("pedestal and one event gate, %0d gates", gates));
    endtask

    // Three pulses: the second inside the first gate, the third just after re-arming
    task automatic back_to_back_case();
        bit done, opened, armed;
        real first_edge;
        int edges;
        cfg_thr_en = 1'b1;
        cfg_hyst_en = 1'b1;
        reset(20.0);
        wait_calibration(done);
        if (!done) return;
        #500;
        gates = 0;
        edges = trig_edges;

        // First pulse, and a second one 100 ns into its gate
        model.pulse(10.0);
        wait_gate(1'b1, 1000.0, opened);
        check(opened, "first pulse opens a gate");
        if (!opened) return;
        first_edge = last_trig;
        check($realtime - first_edge < 2.0, $sformatf("gate opens %.2f ns after trig", $realtime - first_edge));
        #100 model.pulse(10.0);
        check_event(20.0, "first gate with a second pulse inside it");

        // Third pulse 20 ns after the channel re-arms. The gate opens on a
        // rising trig, so the pulse waits for trig to fall if the tail of the
        // first two still holds it high.
        fork
            begin
                wait (control.arm === 1'b1);
                armed = 1'b1;
            end
            #1000;
        join_any
        disable fork;
        check(armed, "channel re-arms after the first event");
        if (!armed) return;
        if (trig) begin
            $display("  trig still high at re-arming, third pulse waits for it to fall");
            wait (!trig);
        end
        #20 model.pulse(10.0);
        wait_gate(1'b1, 1000.0, opened);
        check(opened && $realtime - last_trig < 2.0 && last_trig > first_edge + 400.0,
              $sformatf("third pulse opens a gate %.2f ns after its trig", $realtime - last_trig));
        check_event(10.0, "gate of the pulse after re-arming");
        #1000;
        check(gates == 2, $sformatf("two gates for three pulses, %0d", gates));
        $display("  %0d trig edges", trig_edges - edges);
    endtask

    // Enables stay low during calibration and then follow their configuration
    task automatic enables_case();
        bit done;
        cfg_thr_en = 1'b1;
        cfg_hyst_en = 1'b1;
        reset(20.0);
        fork
            begin
                wait_calibration(done);
            end
            begin
                // Toggle the configuration during the search
                while (!cal_done) begin
                    #70 {cfg_thr_en, cfg_hyst_en} = {cfg_thr_en, cfg_hyst_en} + 2'd1;
                end
            end
        join
        if (!done) return;
        check_code("search with the configuration toggling");
        for (int combination = 0; combination < 4; combination++) begin
            @(negedge clk);
            {cfg_thr_en, cfg_hyst_en} = 2'(combination);
            #1;
            check(thr_en == cfg_thr_en && hyst_en == cfg_hyst_en,
                  $sformatf("after cal_done thr_en %b and hyst_en %b follow %b%b", thr_en, hyst_en, cfg_thr_en, cfg_hyst_en));
        end
        gates = 0;
        #2000;
        check(gates == 0, $sformatf("quiet input with threshold and hysteresis on, %0d gates", gates));
        model.pulse(0.16);
        #600;
        check(gates == 1, $sformatf("one photoelectron gives one gate, %0d", gates));
    endtask

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic bench: no +case");
        if (!$value$plusargs("expected_code=%d", expected_code)) $fatal(1, "logic bench: no +expected_code");
        $display("case %s: offset set for code %0d", case_name, expected_code);

        fork
            sweep();
        join_none

        // Compare names with if, since Icarus 13 runs a case on strings wrongly
        if (case_name.substr(0, 8) == "cal_code_")
            calibration_case();
        else if (case_name == "pulse_pe_last_vote")
            pulse_case(0.16);
        else if (case_name == "pulse_200pc_msb_vote")
            early_pulse_case(200.0, 1);
        else if (case_name == "pulse_train_msb_vote")
            early_pulse_case(200.0, 4);
        else if (case_name == "event_reset")
            event_reset_case();
        else if (case_name == "back_to_back")
            back_to_back_case();
        else if (case_name == "enables")
            enables_case();
        else
            $fatal(1, "logic bench: unknown case %s", case_name);

        // Checks that hold through every case
        wait (sweep_done);
        check(unknown_outputs == 0, $sformatf("no unknown output after the first clock edge, %0d seen", unknown_outputs));
        check(early_enables == 0, $sformatf("thr_en and hyst_en low before cal_done, %0d violations", early_enables));

        $display("case %s %s", case_name, failures == 0 ? "pass" : "fail");
        $display("failures = %0d", failures);
        $finish;
    end

    // Fail a case that hangs; a sequence that never ends is a fault of the logic,
    // so it is counted rather than left without a figure
    initial begin
        #200000;
        check(1'b0, "the case ends within 200 us");
        $display("case %s fail", case_name);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
