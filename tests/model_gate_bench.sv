// Quiet gate and comparator release of the channel model
`timescale 1ns / 1ps

module model_gate_bench;
    logic [5:0] trim = 6'd32;
    logic thr_en = 1'b0, hyst_en = 1'b0, cmp_rst = 1'b1, int_gate = 1'b0, int_rst = 1'b1;
    wire trig;
    real released;

    hesper_trim_model model (.*);

    initial begin
        // Open a gate after a long quiet wait
        #5000;
        int_rst = 1'b0;
        int_gate = 1'b1;
        #(model.gate_ns);
        int_gate = 1'b0;
        #5000;
        $display("quiet_vint = %.6f", model.vint);
        int_rst = 1'b1;
        #10;
        $display("reset_vint = %.6f", model.vint);

        // Release the comparator at a code that fires
        trim = 6'd63;
        #5000;
        cmp_rst = 1'b0;
        released = $realtime;
        @(posedge trig);
        $display("fire_delay_ns = %.4f", $realtime - released);
        $finish;
    end
endmodule
