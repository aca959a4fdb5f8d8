// tb_dss_wake: self-checking bench of the wake controller around the macro's behavioural model.
// Cases: power-up (rst_n released at the start, stack supply still ramping; the half-facing
// outputs at their reset values before any clk edge), write and read of all words, the top half's
// pon latch upset in READY, access at the sleep edge ignored with Q held, pin activity in standby,
// wake with its cycle count (R10), rst_n asserted mid-write (R9), unknown outputs after reset.
// Monitors through the whole run: run and pon change only at a clk fall, frc only at a clk edge and
// only high while clk is high, rst_dn only at a clk fall or when rst_n asserts. pon (the halves'
// standby gate) is low under reset and in STANDBY and rises 1.5 cycles before the first accepted
// edge of power-up and of wake.
// Prints `failures = N` and `x_outputs = N`; a run that does not reach the end prints neither.
`timescale 1ns/1ps

module tb_dss_wake;
    localparam int    N_PU   = 60;
    localparam int    N_WAKE = 1;
    localparam real   T      = 20.0;       // 50 MHz, clk high for the first half

    logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, cen = 1'b1, wen = 1'b1;
    logic [3:0]  a = 4'h0;
    logic [15:0] d = 16'h0000;
    logic        sag = 1'b1;
    logic        ready, cen_g, wr_d, run, frc, rst_dn, pon;
    logic [15:0] q;

    integer failures = 0;
    integer x_outputs = 0;
    integer rises = 0;                     // clk rises since time 0
    logic   xcheck = 1'b0;                 // counting unknown outputs

    always #(T/2) clk = ~clk;              // first rise at 10 ns
    always @(posedge clk) rises = rises + 1;

    dss_wake #(.N_PU(N_PU), .N_WAKE(N_WAKE)) dut (
        .clk, .rst_n, .sleep, .cen, .wen,
        .ready, .cen_g, .wr_d, .run, .frc, .rst_dn, .pon);

    dss_macro_bm mac (
        .clk, .a, .d, .wen, .cen_g, .wr_d, .run, .frc, .rst_dn, .pon, .sag, .q);

    task automatic fail(input string msg);
        failures = failures + 1;
        $display("FAIL %t ns: %s", $time, msg);
    endtask

    // ---- monitors ---------------------------------------------------------------------------
    realtime t_fall = -1.0, t_rise = -1.0, t_rst = -1.0;
    always @(negedge clk) t_fall = $realtime;
    always @(posedge clk) t_rise = $realtime;
    always @(negedge rst_n) t_rst = $realtime;

    always @(run)
        if ($realtime > 0 && $realtime != t_fall)
            fail($sformatf("run moved to %b away from a clk fall", run));
    always @(frc) begin
        if ($realtime > 0 && $realtime != t_fall && $realtime != t_rise)
            fail($sformatf("frc moved to %b away from a clk edge", frc));
        #0.001;
        if (frc === 1'b1 && clk !== 1'b1)
            fail("frc high while clk is low");
    end
    always @(rst_dn)
        if ($realtime > 0 && $realtime != t_fall && $realtime != t_rst)
            fail($sformatf("rst_dn moved to %b away from a clk fall or rst_n", rst_dn));
    realtime t_pon = -1.0;
    always @(pon) begin
        if ($realtime > 0 && $realtime != t_fall)
            fail($sformatf("pon moved to %b away from a clk fall", pon));
        if (pon === 1'b1) t_pon = $realtime;
    end

    // unknown outputs, 1 ns after every clk edge once counting
    wire [6:0] outs = {ready, cen_g, wr_d, run, frc, rst_dn, pon};
    always @(clk) begin
        #1;
        if (xcheck)
            for (int i = 0; i < 7; i++)
                if ($isunknown(outs[i])) begin
                    x_outputs = x_outputs + 1;
                    $display("X %t ns: output %0d (6 ready .. 1 rst_dn, 0 pon) unknown", $time, i);
                end
    end

    // ---- pin helpers: inputs change 2 ns after a clk fall --------------------------------------
    task automatic at_fall();
        @(negedge clk); #2;
    endtask
    task automatic idle();
        cen = 1'b1; wen = 1'b1;
    endtask
    task automatic write(input logic [3:0] addr, input logic [15:0] data);
        at_fall(); a = addr; d = data; cen = 1'b0; wen = 1'b0;
        at_fall(); idle();
    endtask
    task automatic read_check(input logic [3:0] addr, input logic [15:0] exp, input string what);
        at_fall(); a = addr; cen = 1'b0; wen = 1'b1;
        at_fall(); idle();                 // the read completed at this fall
        if (q !== exp)
            fail($sformatf("%s: word %0d read %h, expected %h", what, addr, q, exp));
    endtask

    logic [15:0] img [0:15];               // what the words should hold
    function automatic logic [15:0] pat(input int k, input int w);
        return (w[0] ? 16'hAAAA : 16'h5555) ^ {k[3:0], 8'h00, w[3:0], k[3:0]};
    endfunction

    // ---- cases ---------------------------------------------------------------------------------
    integer  n0, h0, p0, e0, f0, edge_e0, edge_acc;
    realtime t_rel, t_ready;
    logic [15:0] q0;

    initial begin
        // 1. power-up: rst_n released at the start, the stack supply still ramping
        $timeformat(-9, 2, "", 0);
        $display("case power-up");
        #1.0;                              // rst_n low, clk low, no clk edge yet
        if (!(run === 1'b0 && frc === 1'b0 && rst_dn === 1'b1 && pon === 1'b0))
            fail($sformatf("under reset before any clk edge: run %b frc %b rst_dn %b pon %b",
                           run, frc, rst_dn, pon));
        #(T + 1.0);                        // one rise and one fall under reset
        xcheck = 1'b1;
        if ($isunknown(outs))
            fail($sformatf("unknown output under reset after a full clock cycle: %b", outs));
        if (!(ready === 1'b0 && cen_g === 1'b1 && wr_d === 1'b0 && run === 1'b0 &&
              frc === 1'b0 && rst_dn === 1'b1 && pon === 1'b0))
            fail("outputs under reset are not ready 0, cen_g 1, wr_d 0, run 0, frc 0, rst_dn 1, pon 0");
        rst_n = 1'b1; t_rel = $realtime;
        // a write held at the pins from the release: ignored until ready
        a = 4'h3; d = 16'hDEAD; cen = 1'b0; wen = 1'b0;
        fork
            begin repeat (40) @(posedge clk); #3; sag = 1'b0; end   // ramp ends inside SETTLE
        join_none
        wait (ready === 1'b1);
        t_ready = $realtime;
        #0.1;
        $display("ready rose %0.1f ns after the release (%0.2f cycles)", t_ready - t_rel,
                 (t_ready - t_rel) / T);
        if (t_ready - t_rel > (N_PU + 2) * T)
            fail("ready later than N_PU + 2 cycles after the release");
        if (mac.n_acc != 0) fail("an access started before ready");
        if (frc !== 1'b1) fail("power-up: ready rose outside FORCE's high half");
        if (run !== 1'b0) fail("power-up: run high before the fall inside FORCE");
        @(negedge clk); #0.5;
        if (run !== 1'b1) fail("power-up: run not set at the fall inside FORCE");
        if (rst_dn !== 1'b0) fail("power-up: rst_dn not released at the fall inside FORCE");
        if (mac.n_force != 1) fail($sformatf("%0d FORCE pulses matched keepers, expected 1", mac.n_force));
        @(posedge clk); #2;                // the edge that ends FORCE: first access accepted
        if (mac.n_acc != 1) fail("power-up: held write not accepted at the edge that ends FORCE");
        if (pon !== 1'b1 || t_rise - t_pon < 1.5 * T - 0.01)
            fail("power-up: pon not high 1.5 cycles before the first accepted edge");
        idle();
        @(negedge clk); #2;
        img[3] = 16'hDEAD;

        // 2. write and read every word
        $display("case write-read");
        for (int w = 0; w < 16; w++) begin
            img[w] = pat(1, w);
            write(w[3:0], img[w]);
        end
        for (int w = 15; w >= 0; w--)
            read_check(w[3:0], img[w], "write-read");

        // 2a. the top half's pon latch upset in READY: set again at the next rise, every word
        // reads right from the rise after it (design review M3)
        $display("case pon upset");
        e0 = mac.errors;
        at_fall(); mac.pon_t = 1'b0;
        @(posedge clk); #0.5;
        if (mac.pon_t !== 1'b1) fail("pon upset: the top half's latch not set at the next rise");
        for (int w = 0; w < 16; w++)
            read_check(w[3:0], img[w], "after pon upset");
        if (mac.errors != e0) fail("pon upset: damaged accesses");

        // 3. sleep: a read at the edge that registers sleep is ignored and Q holds
        $display("case sleep");
        read_check(4'h6, img[6], "before sleep");
        q0 = q; n0 = mac.n_acc;
        at_fall(); sleep = 1'b1; a = 4'h9; cen = 1'b0; wen = 1'b1;
        #0.1;
        if (ready !== 1'b0) fail("ready high with sleep set in READY");
        if (cen_g !== 1'b1) fail("cen_g low with sleep set in READY");
        @(posedge clk); #1;                // sleep registered: STANDBY
        @(negedge clk); #0.5;
        if (run !== 1'b0) fail("run still high at the first fall after leaving READY");
        if (pon !== 1'b0) fail("pon still high at the first fall after leaving READY");
        if (mac.n_acc != n0) fail("read at the sleep edge was accepted");
        if (q !== q0) fail("Q moved on an ignored read");
        idle();
        sag = 1'b1;                        // half rails sag in standby: keepers lost

        // 4. pin activity in standby changes nothing
        $display("case standby pins");
        n0 = mac.n_acc; h0 = mac.n_hclk; p0 = mac.n_dpulse; e0 = mac.errors; q0 = q;
        for (int k = 0; k < 24; k++) begin
            at_fall();
            a = $urandom; d = $urandom; cen = $urandom; wen = $urandom;
            #5;
            if (ready !== 1'b0 || run !== 1'b0 || frc !== 1'b0 || wr_d !== 1'b0 || cen_g !== 1'b1 ||
                pon !== 1'b0)
                fail("standby: an output not at rest under pin activity");
        end
        at_fall(); idle();
        if (mac.n_acc != n0 || mac.n_hclk != h0 || mac.n_dpulse != p0 || mac.errors != e0)
            fail("standby: pin activity reached the halves");
        if (q !== q0) fail("standby: Q moved");
        sag = 1'b0;                        // rails back before the wake

        // 5. wake and its cycle count (R10): sleep registered 0 at E0, FORCE, SETTLE, read at E2
        $display("case wake");
        n0 = mac.n_acc; f0 = mac.n_force;
        at_fall(); sleep = 1'b0; a = 4'hC; cen = 1'b0; wen = 1'b1;   // read held from now on
        @(posedge clk); #1; edge_e0 = rises;
        if (frc !== 1'b1) fail("wake: no FORCE pulse after E0");
        if (ready !== 1'b0) fail("wake: ready high in FORCE");
        if (rst_dn !== 1'b0) fail("wake: rst_dn high in FORCE's high half");
        if (pon !== 1'b0) fail("wake: pon high in FORCE's high half");
        @(negedge clk); #0.5;
        if (frc !== 1'b0) fail("wake: frc still high after the fall inside FORCE");
        if (rst_dn !== 1'b1) fail("wake: rst_dn not set at the fall inside FORCE");
        if (run !== 1'b0) fail("wake: run high in FORCE");
        if (pon !== 1'b1) fail("wake: pon not set at the fall inside FORCE");
        @(posedge clk); #1;                // E1: SETTLE
        if (mac.n_acc != n0) fail("wake: read accepted at E0 or E1");
        if (ready !== 1'b1) fail("wake: ready low in SETTLE (next state READY)");
        if (mac.n_force != f0 + 1) fail("wake: FORCE pulse did not match the keepers");
        @(negedge clk); #0.5;
        if (run !== 1'b1) fail("wake: run not set at the fall inside SETTLE");
        if (rst_dn !== 1'b0) fail("wake: rst_dn not released at the fall inside SETTLE");
        edge_acc = -1;
        fork
            begin wait (mac.n_acc != n0); edge_acc = rises; end
            begin repeat (6) @(posedge clk); end
        join_any
        disable fork;
        $display("wake: first read accepted at edge E0+%0d", edge_acc - edge_e0);
        if (edge_acc - edge_e0 != 2) fail("wake: first read not accepted at E2");
        if (t_rise - t_pon < 1.5 * T - 0.01) fail("wake: pon not high 1.5 cycles before E2");
        @(negedge clk); #2; idle();
        if (q !== img[12]) fail($sformatf("wake: first read gave %h, expected %h", q, img[12]));
        for (int w = 0; w < 16; w++)
            read_check(w[3:0], img[w], "after wake");

        // 6. rst_n asserted mid-write: the write completes; run and frc move only at the fall (R9)
        $display("case reset mid-write");
        at_fall(); a = 4'h5; d = ~img[5]; cen = 1'b0; wen = 1'b0;
        @(posedge clk); #3;
        rst_n = 1'b0;
        #0.01;
        if (cen_g !== 1'b1) fail("reset: cen_g not gated at once by rst_n");
        if (ready !== 1'b0 || wr_d !== 1'b0) fail("reset: ready or wr_d not dropped at once");
        if (rst_dn !== 1'b1) fail("reset: rst_dn not asserted at once");
        if (run !== 1'b1) fail("reset: run dropped before the clk fall");
        if (pon !== 1'b1) fail("reset: pon dropped before the clk fall");
        @(negedge clk); #0.5;
        if (run !== 1'b0) fail("reset: run not cleared at the fall");
        if (pon !== 1'b0) fail("reset: pon not cleared at the fall");
        img[5] = ~img[5];
        idle();
        repeat (2) @(posedge clk);
        #3 rst_n = 1'b1; t_rel = $realtime;
        wait (ready === 1'b1);
        if ($realtime - t_rel > (N_PU + 2) * T) fail("reset: ready late after the release");
        @(negedge clk); #2;
        for (int w = 0; w < 16; w++)
            read_check(w[3:0], img[w], "after reset mid-write");

        // 7. sleep and wake back to back, then a last check of all words
        $display("case sleep-wake again");
        at_fall(); sleep = 1'b1;
        repeat (3) at_fall();
        sleep = 1'b0;
        wait (ready === 1'b1);
        @(negedge clk); #2;
        write(4'hA, 16'h0F0F); img[10] = 16'h0F0F;
        for (int w = 0; w < 16; w++)
            read_check(w[3:0], img[w], "final");

        if (mac.errors != 0) fail($sformatf("macro model counted %0d damaged accesses", mac.errors));
        if (mac.n_dpulse != 0) fail($sformatf("%0d write-data pulses outside writes", mac.n_dpulse));
        repeat (2) @(posedge clk);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

    initial begin                          // a run that does not end is no result
        #200000;
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end
endmodule
