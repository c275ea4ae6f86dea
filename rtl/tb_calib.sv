// Self-checking testbench of calib around a sign model of the two op-amps

`timescale 1ns / 1ps

module tb_calib;

    localparam real PERIOD = 100.0;
    localparam int RELEASE_EDGES = 2;
    localparam int WAIT_CYCLES = 30;
    localparam int DECISIONS = 6;
    localparam int DECISION_CYCLES = 16;
    localparam int ZERO_CYCLES = 2;
    localparam int CAL_START = RELEASE_EDGES + WAIT_CYCLES;
    localparam int FINAL_START = CAL_START + DECISIONS * DECISION_CYCLES;
    localparam int RUN_START = FINAL_START + ZERO_CYCLES;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic ok = 1'b1;
    logic sign1, sign2;
    logic [1:0] bw = 2'b00;
    logic [5:0] trim1, trim2;
    logic cal, zero, run, done;
    logic sel250, sel1m, selnot500;

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    calib dut (.*);

    // Op-amp model
    // Offsets are in trim steps. A higher code moves the output down, and the permanent
    // half unit puts each decision threshold half a step above the code.
    real offset1 = 0.0;
    real offset2 = 0.0;

    function automatic real residual(real offset, logic [5:0] code);
        return offset - ($itor(code) - 32.0) - 0.5;
    endfunction

    always_comb begin
        sign1 = residual(offset1, trim1) > 0.0;
        sign2 = residual(offset2, trim2) > 0.0;
    end

    // Reference result, by trying every code
    function automatic logic [5:0] expected_code(real offset);
        for (int code = 0; code < 64; code++)
            if (!(residual(offset, code[5:0]) > 0.0)) return (code == 0) ? 6'd0 : 6'(code - 1);
        return 6'd63;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic check_known(string where);
        if ((^{trim1, trim2, cal, zero, run, done, sel250, sel1m, selnot500}) === 1'bx)
            fail($sformatf("unknown output %s: %b %b %b%b%b%b %b%b%b", where, trim1, trim2, cal, zero, run, done,
                           sel250, sel1m, selnot500));
    endtask

    // bank lines {sel250, sel1m, selnot500} of each bw code in run
    function automatic logic [2:0] bank_lines(logic [1:0] code);
        case (code)
            2'b01:   return 3'b101;
            2'b10:   return 3'b011;
            default: return 3'b000;
        endcase
    endfunction

    // One whole calibration, edge by edge, after en and ok are both high.
    // Edge n is the n-th rising ck edge after the release, and outputs are read 1 ns after it.
    // The bank lines take bw as read two edges before run rises, since bw passes two synchroniser flops.
    task automatic follow_calibration(string name);
        logic [5:0] want1, want2;
        logic want_cal, want_zero, want_run;
        logic [1:0] mode;
        logic [2:0] want_bank;
        int step, decision;
        int mismatched = 0;
        int bank_mismatched = 0;

        want1 = expected_code(offset1);
        want2 = expected_code(offset2);

        for (int edge_count = 1; edge_count <= RUN_START + 10; edge_count++) begin
            @(posedge clk);
            #1;
            check_known(name);

            want_cal = edge_count >= CAL_START && edge_count < RUN_START;
            want_run = edge_count >= RUN_START;
            if (edge_count >= CAL_START && edge_count < FINAL_START)
                want_zero = (edge_count - CAL_START) % DECISION_CYCLES < ZERO_CYCLES;
            else
                want_zero = edge_count >= FINAL_START && edge_count < RUN_START;

            if (edge_count <= RUN_START - 2) mode = bw;
            want_bank = want_run ? bank_lines(mode) : 3'b000;
            if ({sel250, sel1m, selnot500} !== want_bank) begin
                if (bank_mismatched == 0)
                    fail($sformatf("%s: edge %0d has bank lines %b%b%b, expected %b for bw %b",
                                   name, edge_count, sel250, sel1m, selnot500, want_bank, mode));
                bank_mismatched++;
            end

            if (cal !== want_cal || zero !== want_zero || run !== want_run || done !== want_run) begin
                if (mismatched == 0)
                    fail($sformatf("%s: edge %0d has cal %b zero %b run %b done %b, expected %b %b %b %b",
                                   name, edge_count, cal, zero, run, done, want_cal, want_zero, want_run, want_run));
                mismatched++;
            end

            // trial bit set in both codes through each decision
            if (edge_count >= CAL_START && edge_count < FINAL_START) begin
                decision = (edge_count - CAL_START) / DECISION_CYCLES;
                step = 5 - decision;
                if (trim1[step] !== 1'b1 || trim2[step] !== 1'b1)
                    fail($sformatf("%s: trial bit %0d not set at edge %0d", name, step, edge_count));
            end

            if (edge_count < CAL_START && (trim1 !== 6'd32 || trim2 !== 6'd32))
                fail($sformatf("%s: codes %0d %0d moved before calibration", name, trim1, trim2));

            if (edge_count >= RUN_START && (trim1 !== want1 || trim2 !== want2))
                fail($sformatf("%s: offsets %.2f %.2f gave codes %0d %0d, expected %0d %0d",
                               name, offset1, offset2, trim1, trim2, want1, want2));
        end
        if (mismatched > 1) failures += mismatched - 1;
        if (bank_mismatched > 1) failures += bank_mismatched - 1;
    endtask

    // A new bw while the filter runs must leave every output where it is.
    task automatic change_bw_in_run(logic [1:0] code);
        logic [18:0] held;
        @(negedge clk);
        held = {trim1, trim2, cal, zero, run, done, sel250, sel1m, selnot500};
        #13 bw = code;
        repeat (6) begin
            @(posedge clk);
            #1;
            if ({trim1, trim2, cal, zero, run, done, sel250, sel1m, selnot500} !== held)
                fail($sformatf("bw changed to %b in run and the outputs moved", code));
        end
    endtask

    // en low long enough for a clean reset, then raised between clock edges
    task automatic restart;
        @(negedge clk);
        en = 1'b0;
        repeat (3) @(negedge clk);
        #7 en = 1'b1;
    endtask

    task automatic check_reset_values(string where);
        if (cal !== 1'b0 || zero !== 1'b0 || run !== 1'b0 || done !== 1'b0 || trim1 !== 6'd32 || trim2 !== 6'd32
            || sel250 !== 1'b0 || sel1m !== 1'b0 || selnot500 !== 1'b0)
            fail({"outputs not at their reset values ", where});
    endtask

    logic [1:0] codes[] = '{2'b01, 2'b10, 2'b11, 2'b00, 2'b10, 2'b01, 2'b00};

    real offsets[] = '{-40.0, -32.6, -31.5, -31.4, -20.3, -10.7, -1.2, -0.6, -0.5, -0.2, 0.0,
                       0.3, 0.5, 0.7, 1.1, 7.9, 15.5, 30.4, 31.2, 31.6, 40.0};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Offsets, both ends and zero, with op-amp 2 taking the list backwards
        foreach (offsets[index]) begin
            offset1 = offsets[index];
            offset2 = offsets[offsets.size() - 1 - index];
            restart();
            follow_calibration($sformatf("offsets %.1f %.1f", offset1, offset2));
        end

        // A residual in range must end within one step above zero
        for (int index = 0; index < 5; index++) begin
            offset1 = -25.3 + 12.1 * index;
            offset2 = 24.9 - 12.3 * index;
            restart();
            follow_calibration("sweep");
            if (!(residual(offset1, trim1) > 0.0 && residual(offset1, trim1) <= 1.0)) fail("op-amp 1 residual out of its step");
            if (!(residual(offset2, trim2) > 0.0 && residual(offset2, trim2) <= 1.0)) fail("op-amp 2 residual out of its step");
        end

        // Short en glitch in the third decision restarts the search at once
        offset1 = 12.2;
        offset2 = -5.4;
        restart();
        repeat (CAL_START + 2 * DECISION_CYCLES + 5) @(posedge clk);
        #20 en = 1'b0;
        #2 check_reset_values("during an en glitch");
        #1 en = 1'b1;
        offset1 = -17.7;
        offset2 = 22.1;
        follow_calibration("after an en glitch");

        // en glitch while the filter runs
        #30 en = 1'b0;
        #2 check_reset_values("during an en glitch in run");
        #1 en = 1'b1;
        follow_calibration("after an en glitch in run");

        // ok drops while the filter runs
        @(negedge clk);
        ok = 1'b0;
        #1 check_reset_values("while ok is low");
        repeat (4) @(negedge clk);
        if (run !== 1'b0 || done !== 1'b0) fail("run or done high while ok is low");
        offset1 = 3.3;
        offset2 = -3.3;
        #13 ok = 1'b1;
        follow_calibration("after ok dropped");

        // ok drops in the middle of a decision
        repeat (CAL_START + 4 * DECISION_CYCLES + 9) @(posedge clk);
        #40 ok = 1'b0;
        #1 check_reset_values("while ok is low in calibration");
        #300 ok = 1'b1;
        follow_calibration("after ok dropped in calibration");

        // codes hold while the filter runs, whatever the signs do
        offset1 = -40.0;
        offset2 = 40.0;
        repeat (50) @(posedge clk);
        if (trim1 !== expected_code(3.3) || trim2 !== expected_code(-3.3) || !run)
            fail("codes moved while the filter runs");

        // Every bw code, each one applied while the previous mode runs and taken at the next enable
        offset1 = 6.6;
        offset2 = -9.1;
        bw = 2'b00;
        restart();
        follow_calibration("bw 00");
        foreach (codes[index]) begin
            change_bw_in_run(codes[index]);
            restart();
            follow_calibration($sformatf("bw %b", codes[index]));
        end

        // bw changed in the wait and in the search is taken when run rises, and a change after
        // edge RUN_START - 2 is still in the synchroniser then
        change_bw_in_run(2'b11);
        restart();
        fork
            follow_calibration("bw changed before run");
            begin
                repeat (10) @(posedge clk);
                #20 bw = 2'b10;
                repeat (CAL_START) @(posedge clk);
                #20 bw = 2'b01;
                repeat (RUN_START - 2 - CAL_START - 10) @(posedge clk);
                #20 bw = 2'b00;
            end
        join
        if ({sel250, sel1m, selnot500} !== 3'b101) fail("bw changed before run did not end in the 250 kHz mode");

        // en glitch in the 250 kHz mode clears the bank lines at once
        #30 en = 1'b0;
        #2 check_reset_values("during an en glitch in the 250 kHz mode");
        #1 en = 1'b1;
        bw = 2'b10;
        follow_calibration("after an en glitch in the 250 kHz mode");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
