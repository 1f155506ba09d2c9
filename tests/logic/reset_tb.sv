// Reset test: no output of the controller may be X or Z in reset or in the 300 cycles after it
`timescale 1ps / 1ps

module reset_tb;

    localparam int REF_HALF_PS  = 10000;
    localparam int AFTER_CYCLES = 300;
    localparam int RESETS       = 2;

    logic        ref_clock = 1'b0;
    logic        rst_n;
    logic        fb;
    logic [5:0]  code;
    logic        sat_hi;
    logic        sat_lo;
    logic [3:0]  reg_address = '0;
    logic [11:0] reg_write_data = '0;
    logic        reg_write = 1'b0;
    logic [11:0] reg_read_data;
    logic [2:0]  band;
    logic [5:0]  preset;
    logic        load;
    logic [1:0]  psel;
    logic        hold;
    logic [2:0]  msel;
    logic        ring_rst;
    logic        div_rst;
    logic        bypass_static;
    logic        bypass_band;
    logic        locked;
    logic [7:0]  status;
    logic [5:0]  code_seen;
    logic        fb_active;

    rakkel_ctrl controller (
        .ref_clock, .rst_n, .fb, .code, .sat_hi, .sat_lo,
        .reg_address, .reg_write_data, .reg_write, .reg_read_data,
        .strap_n (3'd2), .strap_band (3'd4), .strap_preset (6'd46), .strap_p_lock (2'b10),
        .strap_auto_band (1'b1), .strap_calibrate (1'b0),
        .band, .preset, .load, .psel, .hold, .msel, .ring_rst, .div_rst, .bypass_static, .bypass_band,
        .locked, .status, .code_seen, .fb_active
    );

    always #(REF_HALF_PS) ref_clock = ~ref_clock;

    // Counter stand-in: unknown at power-up, takes the preset while load is
    // high and keeps its code once the loop runs
    initial begin
        code   = 'x;
        sat_hi = 1'bx;
        sat_lo = 1'bx;
    end

    always @(posedge ref_clock) begin
        if (load === 1'b1) begin
            code   <= #1000 preset;
            sat_hi <= #1000 (preset == 6'd63);
            sat_lo <= #1000 (preset == 6'd0);
        end
    end

    // Divider stand-in: unknown at power-up, low while held, then one edge
    // 3 ns after each REF edge
    initial fb = 1'bx;

    always @(posedge ref_clock) begin
        if (div_rst === 1'b1) begin
            fb <= 1'b0;
        end else if (div_rst === 1'b0) begin
            fb <= #3000 1'b1;
            fb <= #6000 1'b0;
        end
    end

    // Every register is read in turn
    always @(negedge ref_clock) reg_address <= reg_address + 4'd1;

    wire [58:0] outputs = {reg_read_data, band, preset, load, psel, hold, msel, ring_rst,
                           div_rst, bypass_static, bypass_band, locked, status, code_seen, fb_active};

    logic checking = 1'b0;
    int   unknown_events = 0;
    int   checked_cycles = 0;

    always @(outputs) begin
        if (checking && $isunknown(outputs)) begin
            unknown_events++;
            $display("unknown output at %0t ps: %b", $time, outputs);
        end
    end

    always @(posedge ref_clock) begin
        #1;
        if (checking) begin
            checked_cycles++;
            if ($isunknown(outputs)) begin
                unknown_events++;
                $display("unknown output after the REF edge at %0t ps: %b", $time, outputs);
            end
        end
    end

    // First reset from power-up, then one asserted halfway through a REF
    // period while the loop runs
    initial begin
        rst_n = 1'b0;
        #1000;
        checking = 1'b1;
        for (int reset = 0; reset < RESETS; reset++) begin
            if (reset > 0) begin
                #(REF_HALF_PS / 3);
                rst_n = 1'b0;
            end
            repeat (4) @(posedge ref_clock);
            #(REF_HALF_PS / 2);
            rst_n = 1'b1;
            repeat (AFTER_CYCLES) @(posedge ref_clock);
        end
        #1;
        checking = 1'b0;
        $display("reset_locked = %0d", locked);
        $display("reset_unknown_events = %0d", unknown_events);
        $display("reset_checked_cycles = %0d", checked_cycles);
        $finish;
    end

endmodule
