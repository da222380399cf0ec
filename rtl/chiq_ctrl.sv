`timescale 1ns / 1ps

module chiq_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [2:0] slot_sel,
    input  logic       pump_bit,
    output logic       rst,
    output logic       pre,
    output logic       fb,
    output logic       clr,
    output logic       arm,
    output logic       refclr,
    output logic       refchg,
    output logic       s1,
    output logic       s2,
    output logic [2:0] tau,
    output logic       xfer,
    output logic       msb,
    output logic       valid
);

    logic       active;
    logic       first;
    logic       settled;
    logic [8:0] cycle;
    logic [2:0] code;
    logic [1:0] pump_sync;

    logic       slot_start;
    logic       next_first;
    logic [8:0] next_cycle;
    logic [2:0] next_code;
    logic [8:0] u;
    logic [8:0] next_u;
    logic [8:0] next_reset_end;

    // The bias and the preamp's held gates settle for 12 us after rst_n, 120 cycles, before the first slot.
    localparam logic [8:0] START_IDLE = 9'd120;

    // position of the next cycle in its slot
    always_comb begin
        u          = 9'(code) + 9'd1;
        slot_start = !active || cycle == u * 9'd40 - 9'd1;
        next_first = slot_start ? !active : first;
        next_cycle = slot_start ? 9'd0 : cycle + 9'd1;
        next_code  = slot_start ? slot_sel : code;
        next_u     = 9'(next_code) + 9'd1;

        // The 4 us slot ends rst two cycles early, so the preamp has settled from the fb step when refclr falls.
        next_reset_end = next_u == 9'd1 ? 9'd2 : next_u * 9'd4;
    end

    // idle outputs hold the channel in reset with rst, pre and clr high
    localparam logic [11:0] IDLE = 12'b1101_0000_0000;

    function automatic logic phase_on(input logic [8:0] n, input logic [8:0] rise_at, input logic [8:0] fall_at);
        return n >= rise_at && n < fall_at;
    endfunction

    // pump bit synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) pump_sync <= 2'b00;
        else        pump_sync <= {pump_sync[0], pump_bit};
    end

    // phase registers, set for the cycle that begins at this edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {active, first, settled, cycle, code, tau} <= '0;
            {rst, pre, fb, clr, arm, refclr, refchg, s1, s2, xfer, msb, valid} <= IDLE;
        end else if (!run || !settled) begin
            {active, first, code, tau} <= '0;
            {rst, pre, fb, clr, arm, refclr, refchg, s1, s2, xfer, msb, valid} <= IDLE;

            // cycle counts the start-up idle after rst_n, whatever run does, and rests at 0 once it has ended
            settled <= settled || cycle == START_IDLE - 9'd1;
            cycle   <= settled ? 9'd0 : cycle + 9'd1;
        end else begin
            active <= 1'b1;
            first  <= next_first;
            cycle  <= next_cycle;
            code   <= next_code;
            rst    <= phase_on(next_cycle, 9'd0, next_reset_end);
            pre    <= phase_on(next_cycle, 9'd1, next_reset_end + 9'd1);
            fb     <= phase_on(next_cycle, next_reset_end + 9'd2, next_u * 9'd40);
            clr    <= phase_on(next_cycle, 9'd0, next_u * 9'd5 + 9'd2);
            s1     <= phase_on(next_cycle, next_u * 9'd5, next_u * 9'd12);
            refclr <= phase_on(next_cycle, next_u * 9'd12 - 9'd5, next_u * 9'd12 - 9'd4);
            refchg <= phase_on(next_cycle, next_u * 9'd12 - 9'd4, next_u * 9'd12);
            xfer   <= phase_on(next_cycle, next_u * 9'd12 + 9'd1, next_u * 9'd12 + 9'd3);
            arm    <= phase_on(next_cycle, next_u * 9'd12 + 9'd1, next_u * 9'd13 + 9'd3);
            s2     <= phase_on(next_cycle, next_u * 9'd5, next_u * 9'd20);

            // The first slot after an idle starts its filter and CDS from the idle state, so it reads not valid.
            valid  <= phase_on(next_cycle, next_u * 9'd20, next_u * 9'd40) && !next_first;
            tau    <= next_code;

            // msb takes the synchronised pump bit as s2 falls and holds it while valid
            if (next_cycle == next_u * 9'd20) msb <= pump_sync[1] && !next_first;
            else if (next_cycle < next_u * 9'd20) msb <= 1'b0;
        end
    end

endmodule
