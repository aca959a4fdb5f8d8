// dss_wake: wake controller of the dilstacksram macro, on the core rail (VCORE).
//
// States (architecture section 4; design review R6, R9, R10):
//   power-up  RESET (rst_n low) -> SETTLE (N_PU cycles) -> FORCE (1 cycle) -> READY
//   standby   READY -> STANDBY on sleep = 1 registered at a clk rise
//   wake      STANDBY -> FORCE -> SETTLE (N_WAKE cycles) -> READY on sleep = 0 registered
// SETTLE comes first at power-up, so FORCE lands in powered keepers however early rst_n is
// released during the stack-supply ramp (R6).
//
// Core-side outputs (combinational, to the pin registers at the next clk rise):
//   ready  1 when the NEXT state is READY, so the first access launches on the edge that ends
//          SETTLE (wake) or FORCE (power-up) (R10).
//   cen_g  cen | !ready: the CEN pin register's input; rst_n low gates it at once.
//   wr_d   ready & !cen & !wen: a write is accepted at this edge (WR pin register).
// Half-facing outputs (change only at a clk fall, so an access in flight completes, R9):
//   run    enable of the address, control and clock gates (dss_fgate); 1 in READY, set at the
//          fall inside the cycle before the first accepted edge, cleared at the first fall
//          after leaving READY.
//   frc    FORCE pulse: high for the clk-high half of the FORCE cycle, from two registers
//          (frc_q set at the rise that enters FORCE, force_done set at the fall inside FORCE),
//          one of which is always low across the edges where the other moves: no glitch.
//   rst_dn rest of the down-shifter keepers and output latches (core rail): set at a fall
//          through RESET and power-up SETTLE until the fall inside FORCE; after standby from
//          the fall inside FORCE (the forced pulse has passed) to the fall inside SETTLE, so
//          it is low again before the first accepted edge. rst_n low asserts it at once.
//   pon    standby gate of each half's decoder and timer (dss_pgate, through one up-shifter a
//          half): 1 powers them. Cleared at the first fall after entering STANDBY and at the first
//          fall with rst_n low; set at the fall inside FORCE after standby and at the fall inside
//          the last SETTLE cycle at power-up: in both sequences 1.5 cycles before the first
//          accepted edge, so the gated rail is back before it. Its own rising edge sets its
//          up-shifter's keeper (FORCE would leave it low); at power-up half a cycle before FORCE,
//          when the halves are powered however early rst_n was released (R6).
// The half-facing registers have no asynchronous reset, by R9: they take their reset values
// at the first clk fall (run, rst_dn, force_done, pon) or rise (frc_q) with rst_n low.
// rst_n is released through one register (rel) ahead of the state register, a two-stage
// synchroniser, so the power-up sequence starts at the second rise after the release and
// ready rises N_PU + 1 cycles after it.
`timescale 1ns/1ps

module dss_wake #(
    parameter int N_PU   = 60,   // settling cycles at power-up (stack supply ramp, R6)
    parameter int N_WAKE = 1     // settling cycles after FORCE at wake (R10)
) (
    input  logic clk,
    input  logic rst_n,    // asynchronous assert, released through rel
    input  logic sleep,    // 1: enter STANDBY; 0: wake
    input  logic cen,      // macro pin CEN, active low
    input  logic wen,      // macro pin WEN, active low
    output logic ready,
    output logic cen_g,
    output logic wr_d,
    output logic run,
    output logic frc,
    output logic rst_dn,
    output logic pon
);
    localparam int CW = (N_PU > N_WAKE) ? $clog2(N_PU + 1) : $clog2(N_WAKE + 1);

    // RESET -> SETTLE changes one state bit.
    localparam logic [2:0] RESET   = 3'd0,
                           SETTLE  = 3'd1,
                           FORCE   = 3'd3,
                           READY   = 3'd2,
                           STANDBY = 3'd6;

    logic [2:0]      state, nxt;
    logic            boot;        // 1 from reset until READY is entered (power-up sequence)
    logic            rel;         // rst_n release, first synchroniser stage
    logic [CW-1:0]   cnt;         // SETTLE cycles left, minus one
    logic            frc_q;       // in FORCE (rise-launched)
    logic            force_done;  // FORCE's high half is over (fall-launched)
    logic            run_q;       // fall-launched
    logic            rst_dn_q;    // fall-launched
    logic            pon_q;       // fall-launched

    // ---- next state -----------------------------------------------------------------------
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

    // ---- rise: state, counter, FORCE flag ---------------------------------------------------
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

    // No asynchronous reset (R9): a FORCE pulse under way when rst_n asserts ends at the fall.
    // With rst_n low the state is RESET, whose next state is never FORCE.
    always_ff @(posedge clk)
        frc_q <= (nxt == FORCE);

    // ---- fall: half-facing registers ---------------------------------------------------------
    always_ff @(negedge clk) begin
        force_done <= frc_q;
        run_q      <= (state == READY) || ready;
        rst_dn_q   <= boot ? (state != FORCE) : (state == FORCE);
        pon_q      <= boot ? (state == FORCE || (state == SETTLE && cnt == '0))
                           : (state != STANDBY);
    end

    // ---- outputs -------------------------------------------------------------------------------
    assign ready  = rst_n && (nxt == READY);
    assign cen_g  = cen || !ready;
    assign wr_d   = ready && !cen && !wen;
    assign run    = run_q;
    assign frc    = frc_q && !force_done;
    assign rst_dn = rst_dn_q || !rst_n;
    assign pon    = pon_q;

endmodule
