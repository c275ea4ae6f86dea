// Reset test of calib: power-up with en already high and every register unknown (-P tb_reset.N=4 for the cascade)

`timescale 1ns / 1ps

module tb_reset #(
    parameter int N = 2
);

    logic clk = 1'b0;
    logic en = 1'b1;
    logic ok = 1'bx;
    logic sign1, sign2, sign3, sign4;
    logic [1:0] bw = 2'bxx;
    logic [5:0] trim1, trim2, trim3, trim4;
    logic cal, zero, run, done;
    logic sel250, sel1m, selnot500;

    logic [30:0] outputs;
    assign outputs = {trim1, trim2, trim3, trim4, cal, zero, run, done, sel250, sel1m, selnot500};

    int unknowns = 0;
    bit checking = 1'b0;
    bit finished = 1'b0;

    always #50 clk = ~clk;

    calib #(.N(N)) dut (.*);

    // small offsets of both signs, a half unit above each code
    always_comb begin
        sign1 = (2.3 - ($itor(trim1) - 32.0) - 0.5) > 0.0;
        sign2 = (-4.6 - ($itor(trim2) - 32.0) - 0.5) > 0.0;
        sign3 = (7.1 - ($itor(trim3) - 32.0) - 0.5) > 0.0;
        sign4 = (-0.8 - ($itor(trim4) - 32.0) - 0.5) > 0.0;
    end

    // every output bit that is unknown at either clock edge counts once
    always @(clk) begin
        #1;
        if (checking)
            for (int index = 0; index < $bits(outputs); index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknowns++;
        if (checking && done === 1'b1) finished = 1'b1;
    end

    // A power-up that never finishes counts as one unknown, so a stuck sequence cannot pass.
    task automatic check_finished;
        if (!finished) begin
            $display("calibration never finished at %0t", $realtime);
            unknowns++;
        end
    endtask

    initial begin
        // The supply ramps with en tied high. ok and bw are unknown, then ok is low until the bias
        // has started and rises between clock edges.
        #5 ok = 1'b0;
        bw = 2'b01;
        #1 checking = 1'b1;
        #1027 ok = 1'b1;
        #15000;
        check_finished();

        // a second power-up, the clock stopped through the ramp
        checking = 1'b0;
        finished = 1'b0;
        force clk = 1'bx;
        ok = 1'bx;
        bw = 2'bxx;
        #300 ok = 1'b0;
        bw = 2'b10;
        release clk;
        clk = 1'b0;
        #1 checking = 1'b1;
        #533 ok = 1'b1;
        #15000;
        check_finished();

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
