// 100 MHz bench clock

// Make the clock in the wrapper: it reaches no analog block, and an analog
// clock source with real edges quadruples the transistor run time. Two edges
// at start clock the reset in, then the clock waits for rst_n, so a long
// reset costs no simulation time.
logic clk = 1'b0;
initial begin
    repeat (4) #5 clk = ~clk;
    forever begin
        wait (rst_n);
        #5 clk = ~clk;
    end
end
