`timescale 1ns / 1ps

// d_cosim sees one input and one output vector, as the Verilator flow reorders ports.
module chiq_ctrl_cosim (
    input  logic [6:0]  inputs,
    output logic [14:0] outputs
);

    chiq_ctrl controller (
        .clk      (inputs[6]),
        .rst_n    (inputs[5]),
        .run      (inputs[4]),
        .slot_sel (inputs[3:1]),
        .pump_bit (inputs[0]),
        .rst      (outputs[14]),
        .pre      (outputs[13]),
        .fb       (outputs[12]),
        .clr      (outputs[11]),
        .arm      (outputs[10]),
        .refclr   (outputs[9]),
        .refchg   (outputs[8]),
        .s1       (outputs[7]),
        .s2       (outputs[6]),
        .tau      (outputs[5:3]),
        .xfer     (outputs[2]),
        .msb      (outputs[1]),
        .valid    (outputs[0])
    );

endmodule
