// d_cosim wrapper of calib, one vector each way

`timescale 1ns / 1ps

module calib_cosim (
    input  logic [4:0]  din,
    output logic [15:0] dout
);

    // d_cosim lists a vector most significant bit first, so the bridge order
    // [ck en ok sign1 sign2] is din[4:0] and the first output is dout[15].
    calib core (
        .clk  (din[4]),
        .en   (din[3]),
        .ok   (din[2]),
        .sign1(din[1]),
        .sign2(din[0]),
        .trim1(dout[15:10]),
        .trim2(dout[9:4]),
        .cal  (dout[3]),
        .zero (dout[2]),
        .run  (dout[1]),
        .done (dout[0])
    );

endmodule
