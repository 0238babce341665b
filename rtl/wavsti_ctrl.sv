// WAVSTI conversion control

module wavsti_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP_P,
    input  logic       CMP_N,
    input  logic       VALID,
    output logic       P1,
    output logic       P2,
    output logic       P3,
    output logic       P4,
    output logic       D,
    output logic       SARCLK,
    output logic [2:0] B,
    output logic       RST,
    output logic [2:0] CODE
);

    localparam int CHARGE_SAMPLES = 4;

    logic [1:0] reset_sync;
    logic [3:0] tick;
    logic [3:0] tick_next;
    logic [2:0] charged;
    logic       charging;
    logic       running;
    logic       active;
    logic       sar_window;
    logic [1:0] step;
    logic [2:0] decided;
    logic [2:0] code_next;
    logic [2:0] pulse;
    logic       keep;

    // Synchronise the reset release
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    // Count ticks of the sample
    assign tick_next = tick + 4'd1;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) tick <= 4'd0;
        else        tick <= tick_next;

    // Hold RST for CHARGE_SAMPLES whole samples after the release. P2 opens
    // in ticks 0 and 1 of each, so that every booster and bootstrap clocked
    // by P2 charges before the first conversion; while RST_N is low P2 stays
    // high and nothing charges.
    assign charging = reset_sync[1] && !running;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)                                        charged <= 3'd0;
        else if (charging && tick_next == 4'd0 && charged != 3'(CHARGE_SAMPLES))
                                                           charged <= charged + 3'd1;

    // Start at the sample boundary after the last charge sample. The SAR
    // array tracks the input through reset while both integrators are
    // shorted, so the first P1 already converts S = U and both loop states
    // start from zero.
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)                                                     running <= 1'b0;
        else if (charged == 3'(CHARGE_SAMPLES) && tick_next == 4'd0)   running <= 1'b1;

    assign active = running || (charged == 3'(CHARGE_SAMPLES) && tick_next == 4'd0);

    // Register the phases
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            RST        <= 1'b1;
            P1         <= 1'b0;
            P2         <= 1'b1;
            P3         <= 1'b0;
            P4         <= 1'b0;
            sar_window <= 1'b0;
        end else begin
            RST        <= !active;
            P1         <= active && tick_next < 4'd2;
            P2         <= !((active || charging) && tick_next < 4'd2);
            P3         <= active && tick_next >= 4'd2 && !tick_next[0];
            P4         <= active && tick_next >= 4'd2 && tick_next[0];
            sar_window <= active && tick_next < 4'd2;
        end

    // Asynchronous successive approximation, restarted in every P1
    assign keep = CMP_P && !CMP_N;

    always_ff @(posedge VALID or negedge sar_window)
        if (!sar_window) begin
            step    <= 2'd0;
            decided <= 3'b000;
        end else if (step != 2'd3) begin
            decided[2 - step] <= keep;
            step              <= step + 2'd1;
        end

    // Trial bits: decided bits, the bit under trial at one, the rest at zero
    always_comb
        case (step)
            2'd0:    B = 3'b100;
            2'd1:    B = {decided[2], 2'b10};
            2'd2:    B = {decided[2:1], 1'b1};
            default: B = decided;
        endcase

    assign SARCLK = sar_window && !VALID && step != 2'd3;

    // Latch the code at the end of P1; an unfinished search keeps its trial bits
    assign code_next = B;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)                                          CODE <= 3'b011;
        else if (running && tick_next == 4'd2)              CODE <= code_next;

    // Pick the polarity of each DAC pulse
    assign pulse = 3'(tick_next[3:1] - 3'd1);

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) D <= 1'b0;
        else if (running && tick_next >= 4'd2)
            D <= pulse_positive(tick_next == 4'd2 ? code_next : CODE, pulse);

    // Palindromic orders, majority first: the summed partial DAC steps stay
    // proportional to 2k - 7, so finite OTA gain leaves the DAC linear
    function automatic logic pulse_positive(input logic [2:0] code, input logic [2:0] index);
        logic [6:0] pattern;
        case (code)
            3'd7:    pattern = 7'b1111111;
            3'd6:    pattern = 7'b1110111;
            3'd5:    pattern = 7'b1101011;
            3'd4:    pattern = 7'b1100011;
            3'd3:    pattern = 7'b0011100;
            3'd2:    pattern = 7'b0010100;
            3'd1:    pattern = 7'b0001000;
            default: pattern = 7'b0000000;
        endcase
        return pattern[6 - index];
    endfunction

endmodule
