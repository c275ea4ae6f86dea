// Calibration logic of the fourth-order cascade, which runs in the 500 kHz mode alone

`timescale 1ns / 1ps

module calib4 (
    input  logic       clk,
    input  logic       en,
    input  logic       ok,
    input  logic       sign1,
    input  logic       sign2,
    input  logic       sign3,
    input  logic       sign4,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [5:0] trim3,
    output logic [5:0] trim4,
    output logic       cal,
    output logic       zero,
    output logic       run,
    output logic       done
);

    // bw held at 00 keeps the bank lines low, so synthesis drops the bw synchroniser and bank registers
    calib #(.N(4)) core (
        .clk      (clk),
        .en       (en),
        .ok       (ok),
        .sign1    (sign1),
        .sign2    (sign2),
        .sign3    (sign3),
        .sign4    (sign4),
        .bw       (2'b00),
        .trim1    (trim1),
        .trim2    (trim2),
        .trim3    (trim3),
        .trim4    (trim4),
        .cal      (cal),
        .zero     (zero),
        .run      (run),
        .done     (done),
        .sel250   (),
        .sel1m    (),
        .selnot500()
    );

endmodule
