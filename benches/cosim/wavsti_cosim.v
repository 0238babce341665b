// Control logic behind one input and one output vector for d_cosim

`timescale 1ns / 1ps

module wavsti_cosim (
    input  wire [4:0]  inputs,
    output wire [12:0] outputs
);

    // inputs: CLK RST_N CMP_P CMP_N VALID, most significant first
    // outputs: P1 P2 P3 P4 D SARCLK B2 B1 B0 RST CODE2 CODE1 CODE0
    wavsti_ctrl control (
        .CLK    (inputs[4]),
        .RST_N  (inputs[3]),
        .CMP_P  (inputs[2]),
        .CMP_N  (inputs[1]),
        .VALID  (inputs[0]),
        .P1     (outputs[12]),
        .P2     (outputs[11]),
        .P3     (outputs[10]),
        .P4     (outputs[9]),
        .D      (outputs[8]),
        .SARCLK (outputs[7]),
        .B      (outputs[6:4]),
        .RST    (outputs[3]),
        .CODE   (outputs[2:0])
    );

endmodule
