// d_cosim wrapper of calib, one vector each way

`timescale 1ns / 1ps

module calib_cosim (
    input  logic [6:0]  din,
    output logic [18:0] dout
);

    // d_cosim lists a vector most significant bit first, so the bridge order
    // [ck en ok sign1 sign2 bw1 bw0] is din[6:0] and the first output is dout[18].
    calib core (
        .clk      (din[6]),
        .en       (din[5]),
        .ok       (din[4]),
        .sign1    (din[3]),
        .sign2    (din[2]),
        .sign3    (1'b0),
        .sign4    (1'b0),
        .bw       (din[1:0]),
        .trim1    (dout[18:13]),
        .trim2    (dout[12:7]),
        .trim3    (),
        .trim4    (),
        .cal      (dout[6]),
        .zero     (dout[5]),
        .run      (dout[4]),
        .done     (dout[3]),
        .sel250   (dout[2]),
        .sel1m    (dout[1]),
        .selnot500(dout[0])
    );

endmodule
