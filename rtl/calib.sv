// Start-up offset calibration of the N filter op-amps (2 in the second-order filter, 4 in the cascade),
// and the corner select of the capacitor banks. After reset leaves through two flip-flops on ck, the logic
// waits 30 cycles for the bias and op-amps, then runs one successive-approximation search for all N trim
// codes at once, MSB first, each on its own sign. Each decision is 2 cycles of auto-zero (zero high) and
// 14 cycles of open loop, and the sign read at the last edge keeps or clears the trial bit. A last 2-cycle
// zero step empties the integrating capacitors, then run rises and the bank lines take the mode on bw
// (01 for 250 kHz, 10 for 1 MHz, 00 and 11 for 500 kHz).

`timescale 1ns / 1ps

// The third and fourth op-amp ports exist in every build because a parameter cannot remove a port, and
// the N = 2 build must keep the scalar names that its constraints use. With N = 2, sign3 and sign4 are
// ignored and trim3 and trim4 are tied to mid-scale.
module calib #(
    parameter int N = 2
) (
    input  logic       clk,
    input  logic       en,
    input  logic       ok,
    input  logic       sign1,
    input  logic       sign2,
    input  logic       sign3,
    input  logic       sign4,
    input  logic [1:0] bw,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [5:0] trim3,
    output logic [5:0] trim4,
    output logic       cal,
    output logic       zero,
    output logic       run,
    output logic       done,
    output logic       sel250,
    output logic       sel1m,
    output logic       selnot500
);

    localparam int WAIT_CYCLES = 30;
    localparam int ZERO_CYCLES = 2;
    localparam int DECISION_CYCLES = 16;
    localparam logic [5:0] MID_CODE = 6'd32;

    typedef enum logic [1:0] {WAIT, DECIDE, FINAL, RUN} state_t;

    // Op-amp lanes
    logic [N-1:0]      sign;
    logic [N-1:0][5:0] code;

    assign trim1 = code[0];
    assign trim2 = code[1];

    if (N == 4) begin : four
        assign sign  = {sign4, sign3, sign2, sign1};
        assign trim3 = code[2];
        assign trim4 = code[3];
    end else if (N == 2) begin : two
        assign sign  = {sign2, sign1};
        assign trim3 = MID_CODE;
        assign trim4 = MID_CODE;
    end else begin : unsupported
        $error("calib supports N = 2 or 4 only");
    end

    // Reset synchroniser
    // Both flip-flops clear at once while en or ok is low, so a short en glitch restarts the search.
    logic       release_n;
    logic [1:0] sync;

    assign release_n = en & ok;

    always_ff @(posedge clk or negedge release_n)
        if (!release_n) sync <= 2'b00;
        else            sync <= {sync[0], 1'b1};

    logic reset_n;
    assign reset_n = sync[1];

    // bw synchroniser
    logic [1:0] bw_capture;
    logic [1:0] mode;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bw_capture <= 2'b00;
            mode       <= 2'b00;
        end else begin
            bw_capture <= bw;
            mode       <= bw_capture;
        end

    // Sequencer
    state_t     state;
    logic [4:0] count;
    logic [5:0] trial;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAIT;
            count <= '0;
            trial <= 6'b100000;
            code  <= {N{MID_CODE}};
            cal   <= 1'b0;
            zero  <= 1'b0;
            run   <= 1'b0;
            done  <= 1'b0;
            sel250    <= 1'b0;
            sel1m     <= 1'b0;
            selnot500 <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == WAIT_CYCLES - 1) begin
                        state <= DECIDE;
                        count <= '0;
                        cal   <= 1'b1;
                        zero  <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                DECIDE: begin
                    if (count == ZERO_CYCLES - 1) zero <= 1'b0;

                    if (count == DECISION_CYCLES - 1) begin
                        // keep the trial bit where the output rose, set the next one
                        for (int op = 0; op < N; op++)
                            code[op] <= (sign[op] ? code[op] : code[op] & ~trial) | (trial >> 1);
                        trial <= trial >> 1;
                        count <= '0;
                        zero  <= 1'b1;
                        if (trial[0]) state <= FINAL;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                FINAL: begin
                    if (count == ZERO_CYCLES - 1) begin
                        state <= RUN;
                        cal   <= 1'b0;
                        zero  <= 1'b0;
                        run   <= 1'b1;
                        done  <= 1'b1;

                        // The bank lines stay low until here, so the search always sees the
                        // 500 kHz integrating capacitors. They then hold until the next reset.
                        sel250    <= mode == 2'b01;
                        sel1m     <= mode == 2'b10;
                        selnot500 <= ^mode;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                RUN: ;
            endcase
        end
    end

endmodule
