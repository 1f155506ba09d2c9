// Controller with one input and one output vector for d_cosim

// -G reaches only the top module, so the settle count is passed down here.
module rakkel_ctrl_cosim #(
    parameter int SETTLE_CYCLES = 128
) (
    input  logic [26:0] din,
    output logic [25:0] dout
);

    rakkel_ctrl #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) controller (
        .ref_clock (din[26]),
        .rst_n     (din[25]),
        .fb        (din[24]),
        .sat_hi    (din[23]),
        .sat_lo    (din[22]),
        .code      (din[21:16]),
        .op_n      (din[15:13]),
        .op_band   (din[12:10]),
        .op_preset (din[9:4]),
        .p_acq     (din[3:2]),
        .p_lock    (din[1:0]),
        .ring_rst  (dout[25]),
        .div_rst   (dout[24]),
        .load      (dout[23]),
        .hold      (dout[22]),
        .psel      (dout[21:20]),
        .msel      (dout[19:17]),
        .band      (dout[16:14]),
        .preset    (dout[13:8]),
        .locked    (dout[7]),
        .fb_active (dout[6]),
        .code_seen (dout[5:0])
    );

endmodule
