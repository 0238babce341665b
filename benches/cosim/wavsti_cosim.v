// Control logic behind one input and one output vector for d_cosim

`timescale 1ns / 1ps

module wavsti_cosim (
    input  wire [4:0]  inputs,
    output wire [12:0] outputs
);

    wire p2;
    wire rst;

    // Every flop starts at 0 in the Verilator model, and d_cosim hands that
    // state to the operating point. P2 and RST, whose reset level is high,
    // therefore leave inverted and the deck inverts them back, so that the
    // operating point sees the levels that the flops take in silicon from the
    // first nanosecond.
    assign outputs[11] = !p2;
    assign outputs[3]  = !rst;

    // inputs: CLK RST_N CMP_P CMP_N VALID, most significant first
    // outputs: P1 P2_N P3 P4 D SARCLK B2 B1 B0 RST_N CODE2 CODE1 CODE0
    wire p1 = outputs[12];

    // Report progress every 32 conversions of a long run. The model sees no
    // simulator time, so the time is counted in clock periods of 97.66 ns.
    integer conversions = 0;
    integer ticks = 0;

    always @(posedge inputs[4]) ticks = ticks + 1;

    always @(posedge p1) begin
        conversions = conversions + 1;
        if (conversions % 32 == 0)
            $display("progress: %0d conversions, %0d us simulated", conversions, ticks * 25 / 256);
    end

    wavsti_ctrl control (
        .CLK    (inputs[4]),
        .RST_N  (inputs[3]),
        .CMP_P  (inputs[2]),
        .CMP_N  (inputs[1]),
        .VALID  (inputs[0]),
        .P1     (outputs[12]),
        .P2     (p2),
        .P3     (outputs[10]),
        .P4     (outputs[9]),
        .D      (outputs[8]),
        .SARCLK (outputs[7]),
        .B      (outputs[6:4]),
        .RST    (rst),
        .CODE   (outputs[2:0])
    );

endmodule
