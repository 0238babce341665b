// WAVSTI control logic testbench

`timescale 1ns / 1ps

module tb_wavsti_ctrl;

    localparam real TICK = 97.65625;
    localparam int  SAMPLES = 1200;
    localparam real NEVER = -1.0;
    localparam int  CHARGE_SAMPLES = 4;

    logic       CLK = 1'b0;
    logic       RST_N = 1'bx;
    logic       CMP_P = 1'b0;
    logic       CMP_N = 1'b0;
    logic       VALID = 1'b0;
    logic       P1, P2, P3, P4, D, SARCLK, RST;
    logic [2:0] B, CODE;

    wavsti_ctrl dut (.*);

    always #(TICK / 2) CLK = !CLK;

    // Reference model: the code a search leaves after `done` decisions
    function automatic logic [2:0] model_code(input real level, input int done);
        logic [2:0] code;
        logic [2:0] trial;
        code = 3'b000;
        for (int i = 0; i < 3; i++) begin
            trial = code | (3'b100 >> i);
            if (i >= done) return trial;
            if (level >= real'(trial)) code = trial;
        end
        return code;
    endfunction

    // Reference model: polarity of each of the seven DAC pulses
    function automatic logic [6:0] model_pulses(input logic [2:0] code);
        case (code)
            3'd7:    return 7'b1111111;
            3'd6:    return 7'b1110111;
            3'd5:    return 7'b1101011;
            3'd4:    return 7'b1100011;
            3'd3:    return ~model_pulses(3'd4);
            3'd2:    return ~model_pulses(3'd5);
            3'd1:    return ~model_pulses(3'd6);
            default: return ~model_pulses(3'd7);
        endcase
    endfunction

    // Comparator: decides after its delay, precharges when SARCLK falls.
    // A decision later than P1 still raises VALID, which the logic must ignore.
    real level;
    real delay [3];
    int  trial;

    initial forever begin : comparator
        real wait_ns;
        @(posedge SARCLK);
        wait_ns = delay[trial];
        trial = trial + 1;
        if (wait_ns < 0) begin
            wait (!SARCLK);
        end else begin
            #(wait_ns);
            CMP_P = level >= real'(B);
            CMP_N = !CMP_P;
            VALID = 1'b1;
            if (SARCLK) wait (!SARCLK);
            else #5;
            #1;
            VALID = 1'b0;
            CMP_P = 1'b0;
            CMP_N = 1'b0;
        end
    end

    // Stimulus and checks
    int failures = 0;
    int compared = 0;
    int unknown = 0;
    int late = 0;
    int missing = 0;

    wire [13:0] outputs = {P1, P2, P3, P4, D, SARCLK, B, RST, CODE};

    // Count unknown output bits at every falling clock edge in reset
    task automatic check_reset();
        for (int n = 0; n < 20; n++) begin
            @(negedge CLK);
            for (int i = 0; i < 14; i++)
                if ($isunknown(outputs[i])) unknown++;
            if (P2 !== 1'b1 || RST !== 1'b1) begin
                failures++;
                $display("P2 %b and RST %b during the power-on hold, expected 1 and 1", P2, RST);
            end
        end
    endtask

    // Count the charge pulses of P2 between the release and the first P1.
    // Each must last two ticks with RST held and no other phase active.
    int charges = 0;
    real opened;

    task automatic check_charge();
        forever begin
            @(negedge P2 or posedge P1 or posedge P3 or posedge P4);
            if (P1 || P3 || P4) return;
            opened = $realtime;
            @(posedge P2 or posedge P1 or posedge P3 or posedge P4);
            if (P1 || P3 || P4) return;
            charges++;
            if (RST !== 1'b1 || $realtime - opened < 1.9 * TICK || $realtime - opened > 2.1 * TICK) begin
                failures++;
                $display("charge pulse at %0t ns: %0.1f ns long, RST %b", $time, $realtime - opened, RST);
            end
        end
    endtask

    // +normal keeps every decision within P1, +vcd=FILE dumps the logic over
    // the conversions for power analysis
    bit    normal;
    string vcd;

    initial begin
        logic [2:0] expected;
        logic [6:0] pulses;
        int kind;

        normal = $test$plusargs("normal");
        if (!$value$plusargs("vcd=%s", vcd)) vcd = "";

        // Assert reset and hold it for 2 us
        #1 RST_N = 1'b0;
        check_reset();
        #(2000.0 - 20 * TICK);
        @(negedge CLK) RST_N = 1'b1;
        check_charge();
        if (charges != CHARGE_SAMPLES || !P1 || RST !== 1'b0) begin
            failures++;
            $display("%0d charge pulses before the first conversion, expected %0d", charges, CHARGE_SAMPLES);
        end

        // Dump from the first P1
        if (vcd != "") begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end

        for (int sample = 0; sample < SAMPLES; sample++) begin
            if (sample > 0) @(posedge P1);
            trial = 0;
            level = $urandom_range(7999) / 1000.0 + 0.0005;
            kind = $urandom_range(9);
            for (int i = 0; i < 3; i++) delay[i] = 1.0 + $urandom_range(390) / 10.0;
            expected = model_code(level, 3);

            // one conversion in ten has a decision after P1, one in ten none at all
            if (!normal && (kind == 0 || kind == 1)) begin
                int stuck;
                stuck = $urandom_range(2);
                delay[stuck] = kind == 0 ? 250.0 : NEVER;
                expected = model_code(level, stuck);
                if (kind == 0) late++;
                else missing++;
            end

            pulses = model_pulses(expected);
            for (int pulse = 0; pulse < 7; pulse++) begin
                @(posedge P3);
                #1;
                if (CODE !== expected || D !== pulses[6 - pulse] || P1 !== 1'b0 || P4 !== 1'b0) begin
                    failures++;
                    if (failures <= 10)
                        $display("mismatch at %0t ns: level %0.3f, CODE %b, expected %b, pulse %0d D %b, expected %b",
                                 $time, level, CODE, expected, pulse, D, pulses[6 - pulse]);
                end
            end
            compared++;
        end

        // End the dump on a sample boundary, so that it holds whole samples
        if (vcd != "") begin
            @(posedge P1);
            $dumpflush;
            $display("dumped %0d samples to %s", compared, vcd);
        end

        $display("%0d charge pulses in reset", charges);
        $display("%0d conversions, %0d with a late decision, %0d with a missing one", compared, late, missing);
        $display("failures = %0d", failures);
        $display("compared = %0d", compared);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
