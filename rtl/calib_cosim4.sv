// d_cosim wrapper of calib4, one vector each way

`timescale 1ns / 1ps

module calib_cosim4 (
    input  logic [6:0]  din,
    output logic [27:0] dout
);

    // As in calib_cosim, the bridge order [ck en ok sign1 sign2 sign3 sign4] is din[6:0]
    // and the first output is dout[27].
    calib4 core (
        .clk  (din[6]),
        .en   (din[5]),
        .ok   (din[4]),
        .sign1(din[3]),
        .sign2(din[2]),
        .sign3(din[1]),
        .sign4(din[0]),
        .trim1(dout[27:22]),
        .trim2(dout[21:16]),
        .trim3(dout[15:10]),
        .trim4(dout[9:4]),
        .cal  (dout[3]),
        .zero (dout[2]),
        .run  (dout[1]),
        .done (dout[0])
    );

endmodule
