// d_cosim wrapper: one input vector and one output vector for ngspice
`timescale 1ns / 1ps

module decoder_cosim (
    input  logic [25:0] din,
    output logic [13:0] dout
);

    // din: {enable, load_data, load_addr, load_en, state, range, rst_n, clk}, clk in bit 0
    // dout: {en_o, q_pol, q_code, i_pol, i_code, range_o}, range_o in bit 0
    decoder core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .range    (din[2]),
        .state    (din[6:3]),
        .load_en  (din[7]),
        .load_addr(din[12:8]),
        .load_data(din[24:13]),
        .enable   (din[25]),
        .range_o  (dout[0]),
        .i_code   (dout[5:1]),
        .i_pol    (dout[6]),
        .q_code   (dout[11:7]),
        .q_pol    (dout[12]),
        .en_o     (dout[13])
    );

endmodule
