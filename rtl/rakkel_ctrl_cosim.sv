// Controller with one input and one output vector for d_cosim

// -G reaches only the top module, so the settle count is passed down here.
// The straps start the controller on OP0 without band search or band moves,
// and the register port is tied off.
module rakkel_ctrl_cosim #(
    parameter int SETTLE_CYCLES = 256
) (
    input  logic [24:0] din,
    output logic [27:0] dout
);

    /* verilator lint_off PINCONNECTEMPTY */
    rakkel_ctrl #(
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) controller (
        .ref_clock       (din[24]),
        .rst_n           (din[23]),
        .fb              (din[22]),
        .sat_hi          (din[21]),
        .sat_lo          (din[20]),
        .code            (din[19:14]),
        .strap_n         (din[13:11]),
        .strap_band      (din[10:8]),
        .strap_preset    (din[7:2]),
        .strap_p_lock    (din[1:0]),
        .strap_auto_band (1'b0),
        .strap_calibrate (1'b0),
        .reg_address     (4'd0),
        .reg_write_data  (12'd0),
        .reg_write       (1'b0),
        .reg_read_data   (),
        .status          (),
        .ring_rst        (dout[27]),
        .div_rst         (dout[26]),
        .load            (dout[25]),
        .hold            (dout[24]),
        .psel            (dout[23:22]),
        .msel            (dout[21:19]),
        .band            (dout[18:16]),
        .preset          (dout[15:10]),
        .locked          (dout[9]),
        .fb_active       (dout[8]),
        .code_seen       (dout[7:2]),
        .bypass_static   (dout[1]),
        .bypass_band     (dout[0])
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
