// Co-simulation wrapper of the calibration controller
`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [8:0]  din,
    output logic [19:0] dout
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
        .dac_up    (dout[11:8]),
        .dac_down  (dout[15:12]),
        .det_rst   (dout[16]),
        .det_sel   (dout[17]),
        .cmp_store (dout[18]),
        .cmp_latch (dout[19])
    );

    // Report each trial word, so a long analog run shows its progress
    always @(dout[5:0]) begin
        $display("cosim: %0.2f us, trim %0d, cal_done %b", $realtime / 1000.0, dout[4:0], dout[5]);
        $fflush;
    end

endmodule
