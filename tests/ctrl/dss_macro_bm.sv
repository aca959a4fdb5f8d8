// dss_macro_bm: behavioural model of the dilstacksram macro around the wake controller, for the
// controller bench. It follows doc/design.md's cycle:
//   pin registers (dss_dff) take A, CEN (gated: cen_g), WEN, D and WR (wr_d) at each clk rise;
//   gates (dss_fgate) y = d & run | frc for the half clock (d = clk), A, CEN and WEN;
//   write split (dss_wsplit) dt = d & wr & clk | frc, df = !d & wr & clk | frc;
//   an access starts when the half clock rises with the gated CEN low, and completes only if
//   the half clock, address and controls hold until clk falls (otherwise the word is damaged);
//   a write stores dt/df; a read sets Q at the end of the high phase; rst_dn clears Q.
// Up-shifter keepers: unmatched at time 0 and whenever `sag` is high (stack supply ramping or
// half rails sagging in standby); a FORCE pulse (frc high at least 2 ns, then low) with `sag`
// low matches them. An access with unmatched keepers damages its word and counts an error.
// Standby gate: pon crosses into the bottom half through a static shifter that follows pon while
// `sag` is low, and into the top half as a latch set at every clk rise while pon is high and
// cleared when pon registered at the rise falls; both are lost when `sag` rises. A half's
// decoder and timer rail is back T_RAIL after its gate turns on; an access that starts before (or
// with either gate off or lost) finds them unpowered, damages its word and counts an error.
`timescale 1ns/1ps

module dss_macro_bm (
    input  logic        clk,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic        wen,
    input  logic        cen_g,
    input  logic        wr_d,
    input  logic        run,
    input  logic        frc,
    input  logic        rst_dn,
    input  logic        pon,
    input  logic        sag,      // bench: half supplies not valid (ramp, standby sag)
    output logic [15:0] q
);
    // ---- pin registers (core rail) -------------------------------------------------------------
    logic [3:0]  a_r;
    logic [15:0] d_r;
    logic        cen_r, wen_r, wr_r;
    always @(posedge clk) begin
        a_r   <= a;
        d_r   <= d;
        cen_r <= cen_g;
        wen_r <= wen;
        wr_r  <= wr_d;
    end

    // write split clock: clk delayed inside the cell past a register's clock-to-q
    logic clk_d;
    assign #0.5 clk_d = clk;

    // ---- forced gates and write split: the up-shifter inputs -------------------------------------
    wire        hclk = (clk & run) | frc;
    wire [3:0]  ah   = (a_r & {4{run}}) | {4{frc}};
    wire        cenh = (cen_r & run) | frc;
    wire        wenh = (wen_r & run) | frc;
    wire [15:0] dt   = (d_r & {16{wr_r & clk_d}}) | {16{frc}};
    wire [15:0] df   = (~d_r & {16{wr_r & clk_d}}) | {16{frc}};

    // ---- standby gate ----------------------------------------------------------------------------
    localparam real T_RAIL = 8.0; // ns: gated rail back after pon's edge (pgate-wake, ss: 7.3)
    logic    pon_b, pon_t;        // each half's gate: bottom (static shifter), top (latch)
    realtime t_pon_b, t_pon_t;    // when each turned on
    initial begin pon_b = 1'bx; pon_t = 1'bx; t_pon_b = 0.0; t_pon_t = 0.0; end
    always @(posedge sag) begin pon_b = 1'bx; pon_t = 1'bx; end
    always @(pon or negedge sag)
        if (!sag && pon_b !== pon) begin
            pon_b = pon;
            if (pon === 1'b1) t_pon_b = $realtime;
        end
    logic    pon_r;               // pon registered at the rise: the top latch's clear
    always @(posedge clk) pon_r <= pon;
    always @(posedge clk)
        if (!sag && pon === 1'b1 && pon_t !== 1'b1) begin
            pon_t = 1'b1;
            t_pon_t = $realtime;
        end
    always @(negedge pon_r) if (!sag) pon_t = 1'b0;
    wire     pon_k = pon_b & pon_t;
    realtime t_pon_up;
    always @(t_pon_b or t_pon_t) t_pon_up = (t_pon_b > t_pon_t) ? t_pon_b : t_pon_t;

    // ---- state ---------------------------------------------------------------------------------
    logic [15:0] mem [0:15];
    logic        kmatch;          // up-shifter keepers match their inputs
    integer      errors;          // damaged accesses, accesses on unmatched keepers
    integer      n_acc;           // accesses started in the halves
    integer      n_hclk;          // half-clock rises (accesses or FORCE)
    integer      n_dpulse;        // dt/df pulses outside FORCE
    integer      n_force;         // FORCE pulses that matched the keepers

    logic        busy, aborted, wr_acc;
    logic [3:0]  a0;
    logic [15:0] saw_t, saw_f;
    realtime     t_frc_rise;

    initial begin
        for (int i = 0; i < 16; i++) mem[i] = 16'hxxxx;
        kmatch = 1'b0; errors = 0; n_acc = 0; n_hclk = 0; n_dpulse = 0; n_force = 0;
        busy = 1'b0; aborted = 1'b0; wr_acc = 1'b0; a0 = 4'h0; saw_t = '0; saw_f = '0;
        t_frc_rise = 0.0;
        q = 16'h0000;
    end

    always @(posedge sag) kmatch = 1'b0;
    always @(posedge frc) t_frc_rise = $realtime;
    always @(negedge frc)
        if (!sag && ($realtime - t_frc_rise) >= 2.0) begin
            kmatch = 1'b1;
            n_force = n_force + 1;
        end

    // access start: the timer decides on the shifted clock and CEN a moment after the edge,
    // when the pin registers' outputs have crossed (about 0.35 + 0.6 ns)
    always @(posedge hclk) begin
        n_hclk = n_hclk + 1;
        #1;
        if (hclk === 1'b1 && clk === 1'b1 && cenh === 1'b0) begin
            n_acc = n_acc + 1;
            busy = 1'b1; aborted = 1'b0;
            a0 = ah; wr_acc = (wenh === 1'b0);
            if (!kmatch || $isunknown(ah) || $isunknown(wenh)) begin
                $display("model: %t ns access on unmatched keepers or unknown inputs", $time);
                aborted = 1'b1;
            end
            if (pon_k !== 1'b1 || $realtime - t_pon_up < T_RAIL + 1.0) begin
                $display("model: %t ns access with the decoder and timer not powered", $time);
                aborted = 1'b1;
            end
        end
    end

    // anything that moves under a live access (clk still high) damages it (R9)
    always @(hclk or ah or cenh or wenh)
        if (busy && clk === 1'b1) begin
            if (!(hclk === 1'b1 && ah === a0 && cenh === 1'b0 && wenh === !wr_acc)) begin
                if (!aborted)
                    $display("model: %t ns half inputs moved under a live access", $time);
                aborted = 1'b1;
            end
        end

    // write split pulses seen in this high phase (FORCE's excepted)
    always @(posedge clk) begin
        saw_t = '0;
        saw_f = '0;
    end
    always @(dt or df)
        if (clk === 1'b1 && !frc) begin
            saw_t = saw_t | dt;
            saw_f = saw_f | df;
        end

    // access end at the clk fall
    always @(negedge clk) begin
        if (!(busy && wr_acc) && (saw_t != '0 || saw_f != '0))
            n_dpulse = n_dpulse + 1;
        if (busy) begin
            busy = 1'b0;
            if (aborted) begin
                errors = errors + 1;
                mem[a0] = 16'hxxxx;
                if (!wr_acc) q = 16'hxxxx;
            end else if (wr_acc) begin
                if (saw_t == '0 && saw_f == '0) begin
                    $display("model: %t ns write with no write data (wr not set)", $time);
                    errors = errors + 1;
                end else
                    for (int b = 0; b < 16; b++)
                        mem[a0][b] = (saw_t[b] && !saw_f[b]) ? 1'b1 :
                                     (saw_f[b] && !saw_t[b]) ? 1'b0 : 1'bx;
            end else begin
                q = rst_dn ? 16'h0000 : mem[a0];
            end
        end
    end

    // output latches to rest
    always @(rst_dn) if (rst_dn === 1'b1) q = 16'h0000;

endmodule
