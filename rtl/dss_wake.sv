// dss_wake: wake controller of the dilstacksram macro
`timescale 1ns/1ps

module dss_wake #(
    parameter int N_PU   = 60,   // power-up settling cycles
    parameter int N_WAKE = 1     // wake settling cycles
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    input  logic cen,
    input  logic wen,
    output logic ready,
    output logic cen_g,
    output logic wr_d,
    output logic run,
    output logic frc,
    output logic rst_dn,
    output logic pon
);
    localparam int CW = (N_PU > N_WAKE) ? $clog2(N_PU + 1) : $clog2(N_WAKE + 1);

    // RESET to SETTLE changes one state bit
    localparam logic [2:0] RESET   = 3'd0,
                           SETTLE  = 3'd1,
                           FORCE   = 3'd3,
                           READY   = 3'd2,
                           STANDBY = 3'd6;

    logic [2:0]      state, nxt;
    logic            boot;        // power-up sequence
    logic            rel;         // rst_n release synchroniser
    logic [CW-1:0]   cnt;         // SETTLE cycles left, minus one
    logic            frc_q;       // in FORCE (rise-launched)
    logic            force_done;  // FORCE's high half is over (fall-launched)
    logic            run_q;       // fall-launched
    logic            rst_dn_q;    // fall-launched
    logic            pon_q;       // fall-launched
    logic            pon_d;       // pon_q's next value
    logic            frst;        // the fall-launched registers' reset

    // next state
    always_comb begin
        case (state)
            RESET:   nxt = rel ? SETTLE : RESET;
            SETTLE:  nxt = (cnt == '0) ? (boot ? FORCE : READY) : SETTLE;
            FORCE:   nxt = boot ? READY : SETTLE;
            READY:   nxt = sleep ? STANDBY : READY;
            STANDBY: nxt = sleep ? STANDBY : FORCE;
            default: nxt = RESET;
        endcase
    end

    // rise: state, counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            boot  <= 1'b1;
            rel   <= 1'b0;
            cnt   <= CW'(N_PU - 1);
        end else begin
            rel   <= 1'b1;
            state <= nxt;
            if (nxt == READY)
                boot <= 1'b0;
            if (state == SETTLE)
                cnt <= cnt - 1'b1;
            else if (state == FORCE)
                cnt <= CW'(N_WAKE - 1);   // wake: FORCE -> SETTLE
            else if (state == RESET)
                cnt <= CW'(N_PU - 1);     // power-up: RESET -> SETTLE
        end
    end

    // no asynchronous reset, so a FORCE pulse under way when rst_n asserts ends at the fall
    always_ff @(posedge clk)
        frc_q <= (nxt == FORCE);

    assign pon_d = boot ? (state == FORCE || (state == SETTLE && cnt == '0)) : (state != STANDBY);

    // fall: half-facing registers, reset to RESET's values by rst_n at once while clk is low, and
    // at the fall while clk is high, so that an access in flight completes (R9); force_done resets
    // high so that frc is low under reset
    assign frst = !rst_n && !clk;
    always_ff @(negedge clk or posedge frst) begin
        if (frst) begin
            force_done <= 1'b1;
            run_q      <= 1'b0;
            rst_dn_q   <= 1'b1;
            pon_q      <= 1'b0;
        end else begin
            force_done <= frc_q;
            run_q      <= (state == READY) || ready;
            rst_dn_q   <= boot ? (state != FORCE) : (state == FORCE);
            pon_q      <= pon_d;
        end
    end

    // outputs
    assign ready  = rst_n && (nxt == READY);
    assign cen_g  = cen || !ready;
    assign wr_d   = ready && !cen && !wen;
    assign run    = run_q;
    assign frc    = frc_q && !force_done;
    assign rst_dn = rst_dn_q || !rst_n;
    assign pon    = pon_q;

endmodule
