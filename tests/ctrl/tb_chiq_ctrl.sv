`timescale 1ns / 1ps

module tb_chiq_ctrl;

    localparam int PHASES = 11;
    string names [PHASES] = '{"rst", "pre", "fb", "clr", "arm", "refclr", "refchg", "s1", "s2", "xfer", "valid"};

    // rise and fall cycles as multiple of u plus offset, from the architecture's phase table
    int rise_u   [PHASES] = '{ 0,  0,  4,  0, 12, 12, 12,  5,  5, 12, 20};
    int rise_off [PHASES] = '{ 0,  1,  2,  0,  1, -5, -4,  0,  0,  1,  0};
    int fall_u   [PHASES] = '{ 4,  4, 40,  5, 13, 12, 12, 12, 20, 12, 40};
    int fall_off [PHASES] = '{ 0,  1,  0,  2,  3, -4,  0,  0,  0,  3,  0};

    logic       clk = 1'b0;
    logic       rst_n;
    logic       run;
    logic [2:0] slot_sel;
    logic       pump_bit;
    logic       rst, pre, fb, clr, arm, refclr, refchg, s1, s2, xfer, msb, valid;
    logic [2:0] tau;

    int passed = 0;
    int failed = 0;

    chiq_ctrl dut (.*);

    always #50 clk = !clk;

    function automatic logic [PHASES-1:0] phases();
        return {rst, pre, fb, clr, arm, refclr, refchg, s1, s2, xfer, valid};
    endfunction

    task automatic check(input string what, input logic [31:0] actual, input logic [31:0] expected);
        if (actual === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0d ns, %s: %b, expected %b", $time, what, actual, expected);
        end
    endtask

    // channel held in reset, no output unknown
    task automatic check_idle(input string where);
        logic [PHASES+3:0] outputs;
        outputs = {phases(), tau, msb};
        check({where, " unknown"}, 32'($isunknown(outputs)), 0);
        check({where, " outputs"}, 32'(outputs), 32'({1'b1, 1'b1, 1'b0, 1'b1, 11'b0}));
    endtask

    // one slot, entered just before its first edge with slot_sel set; returns in the middle of its last cycle
    task automatic run_slot(input int code, input int pump_cycle, input logic expect_msb);
        int u = code + 1;
        logic [PHASES-1:0] seen;
        for (int n = 0; n < 40 * u; n++) begin
            @(negedge clk);
            seen = phases();
            for (int p = 0; p < PHASES; p++) begin
                logic want = n >= rise_u[p] * u + rise_off[p] && n < fall_u[p] * u + fall_off[p];
                check($sformatf("code %0d cycle %0d %s", code, n, names[p]), 32'(seen[PHASES-1-p]), 32'(want));
            end
            check($sformatf("code %0d cycle %0d tau", code, n), 32'(tau), 32'(code));
            check($sformatf("code %0d cycle %0d msb", code, n), 32'(msb), 32'(n >= 20 * u && expect_msb));
            // pump bit changes between edges, slot_sel wanders and must not matter
            if (n == 0) pump_bit = 1'b0;
            if (n == pump_cycle) pump_bit = 1'b1;
            slot_sel = 3'($urandom);
        end
    endtask

    initial begin
        rst_n    = 1'b0;
        run      = 1'b0;
        slot_sel = 3'd0;
        pump_bit = 1'b0;
        #1 check_idle("reset before clock");
        repeat (3) @(negedge clk) check_idle("reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk) check_idle("run low");

        // every code with a pump bit just early enough for the synchroniser, then just too late
        run = 1'b1;
        for (int code = 0; code < 8; code++) begin
            slot_sel = 3'(code);
            run_slot(code, 20 * (code + 1) - 3, 1'b1);
        end
        for (int code = 7; code >= 0; code--) begin
            slot_sel = 3'(code);
            run_slot(code, 20 * (code + 1) - 2, 1'b0);
        end
        slot_sel = 3'd3;
        run_slot(3, -1, 1'b0);

        // run low mid slot, then the first edge with run high starts a slot
        slot_sel = 3'd1;
        repeat (30) @(negedge clk);
        run = 1'b0;
        repeat (4) @(negedge clk) check_idle("run dropped");
        run = 1'b1;
        slot_sel = 3'd2;
        run_slot(2, 5, 1'b1);

        // asynchronous reset between edges
        slot_sel = 3'd0;
        repeat (17) @(negedge clk);
        #10 rst_n = 1'b0;
        #1 check_idle("asynchronous reset");
        @(negedge clk) check_idle("reset held");
        rst_n = 1'b1;
        slot_sel = 3'd5;
        run_slot(5, 100, 1'b1);

        $display("tb_chiq_ctrl: %0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "tb_chiq_ctrl FAILED");
        $finish;
    end

endmodule
