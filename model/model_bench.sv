// Charge sweep of the channel model
`timescale 1ns / 1ps

module model_bench;
    logic [5:0] trim = 6'd0;
    logic thr_en = 1'b0, hyst_en = 1'b0, cmp_rst = 1'b1, int_gate = 1'b0, int_rst = 1'b1;
    wire trig;

    hesper_trim_model model (.*);

    real charges_pc[$];
    real onset_ns, rise_ns, gate_delay_ns, gate_ns;
    string list;
    int code;

    // Read a comma-separated list of charges in pC
    task automatic read_charges();
        string rest, item;
        real value;
        int comma;
        if (!$value$plusargs("charges=%s", list)) $fatal(1, "model_bench: no +charges=Q1,Q2,... given");
        rest = list;
        while (rest.len() > 0) begin
            comma = -1;
            for (int i = 0; i < rest.len(); i++)
                if (rest[i] == ",") begin
                    comma = i;
                    break;
                end
            if (comma < 0) begin
                item = rest;
                rest = "";
            end else begin
                item = rest.substr(0, comma - 1);
                rest = rest.substr(comma + 1, rest.len() - 1);
            end
            if ($sscanf(item, "%f", value) != 1 || value <= 0.0)
                $fatal(1, "model_bench: charge %s is no positive number", item);
            charges_pc.push_back(value);
        end
    endtask

    // Pulse cmp_rst and sample trig after the settling wait
    task automatic fires(output bit fired);
        cmp_rst = 1'b1;
        #10;
        cmp_rst = 1'b0;
        #40;
        fired = trig;
    endtask

    // Search the code from the MSB as the logic does
    task automatic calibrate();
        bit fired;
        code = 0;
        for (int weight = 32; weight >= 1; weight /= 2) begin
            trim = 6'(code + weight);
            #50;
            fires(fired);
            if (!fired) code += weight;
        end
        trim = 6'(code);
        $display("code = %0d", code);
    endtask

    initial begin
        read_charges();
        if (!$value$plusargs("gate_delay_ns=%f", gate_delay_ns)) $fatal(1, "model_bench: no +gate_delay_ns given");
        #100;
        calibrate();

        // Threshold and hysteresis on, then one event for each charge
        thr_en = 1'b1;
        hyst_en = 1'b1;
        cmp_rst = 1'b0;
        #200;
        foreach (charges_pc[k]) begin
            if (trig !== 1'b0) $fatal(1, "model_bench: trig high with the input quiet");
            onset_ns = $realtime;
            model.pulse(charges_pc[k]);
            fork
                begin
                    #(gate_delay_ns);
                    int_rst = 1'b0;
                    int_gate = 1'b1;
                    #(model.gate_ns);
                    int_gate = 1'b0;
                end
                begin
                    @(posedge trig);
                    rise_ns = $realtime;
                end
            join
            #40;
            $display("charge_pc = %g crossing_ns = %.4f vint_v = %.6f", charges_pc[k], rise_ns - onset_ns, model.vint);
            int_rst = 1'b1;
            #3000;
        end
        $finish;
    end

    // A missing edge must stop the run, not hang it
    initial begin
        #1e6;
        $fatal(1, "model_bench: no trig edge within 1 ms");
    end
endmodule
