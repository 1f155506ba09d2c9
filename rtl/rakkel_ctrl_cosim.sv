// Controller with one input and one output vector for d_cosim

// -G reaches only the top module, so the settle count is passed down here.
// The straps start the controller on OP0 without band search or band moves,
// and the register port is tied off.
module rakkel_ctrl_cosim #(
    parameter int SETTLE_CYCLES = 256
) (
    input  logic [24:0] din,
    output logic [25:0] dout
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
        // the circuit's filters are not in the loop's netlist yet
        .bypass_static   (),
        .bypass_band     (),
        .ring_rst        (dout[25]),
        .div_rst         (dout[24]),
        .load            (dout[23]),
        .hold            (dout[22]),
        .psel            (dout[21:20]),
        .msel            (dout[19:17]),
        .band            (dout[16:14]),
        .preset          (dout[13:8]),
        .locked          (dout[7]),
        .fb_active       (dout[6]),
        .code_seen       (dout[5:0])
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
