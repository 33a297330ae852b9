// Co-simulation wrapper of the calibration controller
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [16:0] dout
);

    cal_ctrl controller (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .trim_sel  (din[2]),
        .trim_ext  (din[7:3]),
        .cmp_out   (din[8]),
        .trim      (dout[4:0]),
        .cal_done  (dout[5]),
        .cal_en    (dout[6]),
        .sel_dac   (dout[7]),
        .dac_on    (dout[11:8]),
        .dac_pos   (dout[12]),
        .det_rst   (dout[13]),
        .det_sel   (dout[14]),
        .cmp_store (dout[15]),
        .cmp_latch (dout[16])
    );

endmodule
