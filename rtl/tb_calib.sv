// Self-checking testbench of calib around a sign model of its N op-amps (-P tb_calib.N=4 for the cascade)

`timescale 1ns / 1ps

module tb_calib #(
    parameter int N = 2
);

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
    logic sign1, sign2, sign3, sign4;
    logic [1:0] bw = 2'b00;
    logic [5:0] trim1, trim2, trim3, trim4;
    logic cal, zero, run, done;
    logic sel250, sel1m, selnot500;

    logic [30:0] outputs;
    assign outputs = {trim1, trim2, trim3, trim4, cal, zero, run, done, sel250, sel1m, selnot500};

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    calib #(.N(N)) dut (.*);

    // Op-amp model
    // Offsets are in trim steps. A higher code moves the output down, and the permanent
    // half unit puts each decision threshold half a step above the code.
    real offset1 = 0.0;
    real offset2 = 0.0;
    real offset3 = 0.0;
    real offset4 = 0.0;

    function automatic real residual(real offset, logic [5:0] code);
        return offset - ($itor(code) - 32.0) - 0.5;
    endfunction

    always_comb begin
        sign1 = residual(offset1, trim1) > 0.0;
        sign2 = residual(offset2, trim2) > 0.0;
        sign3 = residual(offset3, trim3) > 0.0;
        sign4 = residual(offset4, trim4) > 0.0;
    end

    // Op-amps by number, from 1
    function automatic real offset_of(int op);
        case (op)
            1:       return offset1;
            2:       return offset2;
            3:       return offset3;
            default: return offset4;
        endcase
    endfunction

    function automatic logic [5:0] trim_of(int op);
        case (op)
            1:       return trim1;
            2:       return trim2;
            3:       return trim3;
            default: return trim4;
        endcase
    endfunction

    function automatic string offset_names();
        string text = "";
        for (int op = 1; op <= N; op++) text = {text, $sformatf(" %.1f", offset_of(op))};
        return {"offsets", text};
    endfunction

    task automatic set_offsets(real first, real second, real third, real fourth);
        offset1 = first;
        offset2 = second;
        offset3 = third;
        offset4 = fourth;
    endtask

    // Reference result, by trying every code
    function automatic logic [5:0] expected_code(real offset);
        for (int code = 0; code < 64; code++)
            if (!(residual(offset, code[5:0]) > 0.0)) return (code == 0) ? 6'd0 : 6'(code - 1);
        return 6'd63;
    endfunction

    // codes of op-amps beyond N stay at mid-scale
    function automatic logic [5:0] final_code(int op);
        return (op <= N) ? expected_code(offset_of(op)) : 6'd32;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    task automatic check_known(string where);
        if ((^outputs) === 1'bx)
            fail($sformatf("unknown output %s: %b %b %b %b %b%b%b%b %b%b%b", where, trim1, trim2, trim3, trim4,
                           cal, zero, run, done, sel250, sel1m, selnot500));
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
        logic [5:0] want [1:4];
        logic [5:0] code;
        logic want_cal, want_zero, want_run;
        logic [1:0] mode;
        logic [2:0] want_bank;
        int step, decision;
        int mismatched = 0;
        int bank_mismatched = 0;

        for (int op = 1; op <= 4; op++) want[op] = final_code(op);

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

            decision = (edge_count - CAL_START) / DECISION_CYCLES;
            step = 5 - decision;
            for (int op = 1; op <= 4; op++) begin
                code = trim_of(op);
                if (op > N || edge_count < CAL_START) begin
                    if (code !== 6'd32)
                        fail($sformatf("%s: code %0d of op-amp %0d left mid-scale at edge %0d",
                                       name, code, op, edge_count));
                end else if (edge_count < FINAL_START) begin
                    // trial bit set in every code through each decision
                    if (code[step] !== 1'b1)
                        fail($sformatf("%s: trial bit %0d of op-amp %0d not set at edge %0d", name, step, op, edge_count));
                end else if (edge_count >= RUN_START && code !== want[op]) begin
                    fail($sformatf("%s: op-amp %0d with offset %.2f gave code %0d, expected %0d",
                                   name, op, offset_of(op), code, want[op]));
                end
            end
        end
        if (mismatched > 1) failures += mismatched - 1;
        if (bank_mismatched > 1) failures += bank_mismatched - 1;
    endtask

    // A new bw while the filter runs must leave every output where it is.
    task automatic change_bw_in_run(logic [1:0] code);
        logic [30:0] held;
        @(negedge clk);
        held = outputs;
        #13 bw = code;
        repeat (6) begin
            @(posedge clk);
            #1;
            if (outputs !== held)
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
        if (outputs !== {{4{6'd32}}, 7'b0})
            fail({"outputs not at their reset values ", where});
    endtask

    logic [1:0] codes[] = '{2'b01, 2'b10, 2'b11, 2'b00, 2'b10, 2'b01, 2'b00};

    real offsets[] = '{-40.0, -32.6, -31.5, -31.4, -20.3, -10.7, -1.2, -0.6, -0.5, -0.2, 0.0,
                       0.3, 0.5, 0.7, 1.1, 7.9, 15.5, 30.4, 31.2, 31.6, 40.0};
    int size = offsets.size();
    int last = size - 1;
    logic [23:0] held_codes;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Offsets, both ends and zero. Op-amp 2 takes the list backwards, and op-amps 3 and 4 take
        // it forwards and backwards a third of the way round, so the four rarely share an offset.
        foreach (offsets[index]) begin
            set_offsets(offsets[index], offsets[last - index], offsets[(index + 7) % size],
                        offsets[(last - index + 7) % size]);
            restart();
            follow_calibration(offset_names());
        end

        // one op-amp at each end of the range and two inside it, of both signs
        set_offsets(31.6, -40.0, -20.3, 7.9);
        restart();
        follow_calibration(offset_names());
        set_offsets(-31.4, 15.5, 40.0, -10.7);
        restart();
        follow_calibration(offset_names());

        // A residual in range must end within one step above zero
        for (int index = 0; index < 5; index++) begin
            set_offsets(-25.3 + 12.1 * index, 24.9 - 12.3 * index, 30.2 - 15.2 * index, -31.1 + 15.4 * index);
            restart();
            follow_calibration("sweep");
            for (int op = 1; op <= N; op++)
                if (!(residual(offset_of(op), trim_of(op)) > 0.0 && residual(offset_of(op), trim_of(op)) <= 1.0))
                    fail($sformatf("op-amp %0d residual out of its step", op));
        end

        // Short en glitch in the third decision restarts the search at once
        set_offsets(12.2, -5.4, -27.5, 20.8);
        restart();
        repeat (CAL_START + 2 * DECISION_CYCLES + 5) @(posedge clk);
        #20 en = 1'b0;
        #2 check_reset_values("during an en glitch");
        #1 en = 1'b1;
        set_offsets(-17.7, 22.1, 9.3, -2.6);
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
        set_offsets(3.3, -3.3, 28.9, -30.2);
        #13 ok = 1'b1;
        follow_calibration("after ok dropped");

        // ok drops in the middle of a decision
        repeat (CAL_START + 4 * DECISION_CYCLES + 9) @(posedge clk);
        #40 ok = 1'b0;
        #1 check_reset_values("while ok is low in calibration");
        #300 ok = 1'b1;
        follow_calibration("after ok dropped in calibration");

        // codes hold while the filter runs, whatever the signs do
        held_codes = {final_code(1), final_code(2), final_code(3), final_code(4)};
        set_offsets(-40.0, 40.0, 40.0, -40.0);
        repeat (50) @(posedge clk);
        if ({trim1, trim2, trim3, trim4} !== held_codes || !run)
            fail("codes moved while the filter runs");

        // Every bw code, each one applied while the previous mode runs and taken at the next enable
        set_offsets(6.6, -9.1, -13.8, 18.4);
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
