`timescale 1ns / 1ps

module slot_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       run = 1'b0;
    logic [2:0] slot_sel = 3'd7;
    logic       pump_bit = 1'b0;
    logic       rst, pre, fb, clr, arm, refclr, refchg, s1, s2, xfer, msb, valid;
    logic [2:0] tau;
    string      vcd;

    chiq_ctrl controller (.*);

    always #50 clk = !clk;

    // the pump latch trips in the arm window and is cleared as the next slot starts
    always @(posedge arm) begin
        repeat (2) @(posedge clk);
        pump_bit <= 1'b1;
    end

    always @(posedge clr) pump_bit <= 1'b0;

    // the reset, the start-up idle of 120 cycles and two slots of 320 cycles take 763 cycles
    initial begin
        repeat (1000) @(posedge clk);
        $fatal(1, "no second slot within 1000 cycles");
    end

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd= given");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        run = 1'b1;

        // the first slot after the idle pumps but reads not valid
        @(negedge s2);
        @(negedge clk);
        if (valid !== 1'b0 || msb !== 1'b0) $fatal(1, "valid is %b and msb %b in the first slot", valid, msb);

        // record the second slot, which starts as clr rises again
        @(posedge clr);
        $dumpfile(vcd);
        $dumpvars(0, controller);
        @(posedge valid);
        if (msb !== 1'b1) $fatal(1, "msb is %b after a pumped slot", msb);
        @(negedge valid);
        $finish;
    end

endmodule
