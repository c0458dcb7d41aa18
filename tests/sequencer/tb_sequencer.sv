// kagres wake-up sequencer: self-checking bench against a reference model, and reset test (+seed=N, +periods=N)
`timescale 1ns / 1ps
module tb_sequencer;
    localparam int    N_RES   = 9;
    localparam int    N_RUN   = 4;
    localparam int    E_RES   = N_RES + 3;          // edge after release at which RES falls
    localparam int    E_VALID = N_RES + N_RUN + 3;  // edge after release at which VALID rises
    localparam int    E_MAX   = E_VALID + 4;        // count values of interest: 0 .. E_MAX
    localparam int    T_PS    = 50_000;             // P1 period, 20 MHz
    localparam int    GUARD   = 2_000;              // PD edges kept this far from rising edges

    logic clk, pd;
    logic res, res_n, valid;

    sequencer #(.N_RES(N_RES), .N_RUN(N_RUN)) dut (
        .clk(clk), .pd(pd), .res(res), .res_n(res_n), .valid(valid)
    );

    // ---- reference model, from the sequencer's specification, not its code: PD high sets e = 0 and the
    // outputs at once; each rising P1 edge with PD low adds one; RES while e < N_RES + 3 (two edges of
    // synchroniser, one of output register), VALID from e = N_RES + N_RUN + 3 (0.80 us at 20 MHz).
    // PD moves at least GUARD from a rising edge: nearer, it is the synchroniser's one edge either way ----
    int e;                 // rising edges since PD's release
    bit reset_seen;        // PD has been high at least once
    int pd_at_count [0:E_MAX];   // PD assertions seen at each count value (coverage)
    int short_at_count [0:E_MAX];// of those, pulses shorter than a period that crossed no edge

    function automatic logic [2:0] model_out(int edges);  // {res, res_n, valid}
        logic r, v;
        r = edges < E_RES;
        v = edges >= E_VALID;
        return {r, !r, v};
    endfunction

    // ---- checker: outputs against the model 1 ns after every rising edge, before every rising edge and
    // 0.1 ns after every PD edge; an X or Z is a failure, and an unknown output once PD has been high is
    // counted in unknown_outputs (the reset test) ----
    int checks, failures, unknown_outputs, reported;
    int wakes;      // wake-ups that reached VALID
    string phase;

    task automatic check(string where);
        logic [2:0] got, want;
        got  = {res, res_n, valid};
        want = model_out(e);
        checks += 3;
        if (reset_seen && $isunknown(got)) unknown_outputs++;
        for (int i = 0; i < 3; i++)
            if (got[i] !== want[i]) failures++;
        if (got !== want && reported < 10) begin
            reported++;
            $display("MISMATCH t=%0.3f ns %s (%s): edges=%0d pd=%b res/res_n/valid got %b want %b",
                     $realtime, phase, where, e, pd, got, want);
        end
    endtask

    // ---- driver: time in ps inside the current period ----
    int t_in;       // ps since the last rising edge
    bit clk_on;     // clock running
    int n_edges;    // rising edges made
    int rise_edge, rise_e;  // edge number and count value at the last PD assertion

    // P1 falls at half period whatever the driver is doing
    task automatic wait_ps(int ps);
        if (t_in < T_PS / 2 && t_in + ps >= T_PS / 2) begin
            #((T_PS / 2 - t_in) / 1000.0);
            if (clk_on) clk = 0;
            ps -= T_PS / 2 - t_in;
            t_in = T_PS / 2;
        end
        #(ps / 1000.0);
        t_in += ps;
    endtask

    task automatic set_pd(logic v);
        if (v === pd) return;
        pd = v;
        if (!v && clk_on && n_edges == rise_edge && rise_e <= E_MAX) short_at_count[rise_e]++;
        if (v) begin
            rise_edge = n_edges;
            rise_e = e;
            if (e <= E_MAX) pd_at_count[e]++;
            e = 0;
            reset_seen = 1;
        end
        wait_ps(100);
        check(v ? "PD rise" : "PD fall");
    endtask

    // end the current period: falling edge at half period, rising edge at its end
    task automatic finish_period();
        wait_ps(T_PS - 100 - t_in);
        check("before edge");
        wait_ps(100);
        if (clk_on) begin
            clk = 1;
            n_edges++;
            if (pd === 1'b0 && e < 1_000_000) e++;
            if (e == E_VALID) wakes++;
        end
        t_in = 0;
        wait_ps(1_000);
        check("after edge");
    endtask

    task automatic periods(int n);
        repeat (n) finish_period();
    endtask

    // move to an offset inside the current period
    task automatic go_to(int at);
        if (at > t_in) wait_ps(at - t_in);
    endtask

    // ---- stimulus ----
    int seed, n_random;

    function automatic int rnd(int lo, int hi);  // uniform in lo .. hi
        return lo + int'($urandom % (hi - lo + 1));
    endfunction

    // PD released inside the current period and asserted again after n rising edges, at a
    // random offset; held for width_ps
    task automatic pulse_after(int n, int width_ps);
        go_to(rnd(GUARD, T_PS - GUARD));
        set_pd(0);
        periods(n);
        go_to(rnd(GUARD, T_PS - GUARD - 600));
        set_pd(1);
        hold_pd(width_ps);
    endtask

    // stay high for width_ps, then release (edges crossed are counted by finish_period)
    task automatic hold_pd(int width_ps);
        int left = width_ps;
        while (t_in + left > T_PS - GUARD) begin
            left -= T_PS - t_in;
            finish_period();
            left -= t_in;
            if (left < GUARD) left = GUARD;
        end
        go_to(t_in + left);
        set_pd(0);
    endtask

    int k, w, toggles, at, n_pd, n_short;
    int k_offsets [3] = '{GUARD, T_PS / 2, T_PS - GUARD};
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 20261222;
        if (!$value$plusargs("periods=%d", n_random)) n_random = 20000;
        $display("seed %0d", seed);
        void'($urandom(seed));
        checks = 0; failures = 0; unknown_outputs = 0; reported = 0; wakes = 0;
        e = 0; reset_seen = 0; t_in = 0; n_edges = 0; rise_edge = -1; rise_e = 0;
        foreach (pd_at_count[i]) begin pd_at_count[i] = 0; short_at_count[i] = 0; end

        // power-up: supplies ramp with PD held high and P1 stopped (datasheet, pins)
        phase = "power-up";
        clk = 0; clk_on = 0; pd = 1'bx;
        #1;
        set_pd(1);
        periods(3);             // P1 stopped, PD high
        clk_on = 1;
        periods(3);             // P1 running, PD high

        // full wake-ups from a release at the start, middle and end of a period
        phase = "wake";
        foreach (k_offsets[j]) begin
            go_to(k_offsets[j]);
            set_pd(0);
            periods(E_MAX + 2);
            go_to(rnd(GUARD, T_PS - GUARD));
            set_pd(1);
            periods(2);
        end

        // PD asserted at every count value: pulses shorter than a period crossing no edge, pulses
        // crossing one edge, pulses of a few periods
        phase = "pd at every count";
        for (k = 0; k <= E_MAX; k++) begin
            // short: assert and release inside one period
            go_to(rnd(GUARD, T_PS - GUARD));
            set_pd(0);
            periods(k);
            at = rnd(GUARD, T_PS - GUARD - 600);
            go_to(at);
            set_pd(1);
            w = rnd(500, T_PS - GUARD - at);
            go_to(at + w);
            set_pd(0);
            periods(2);
            // PD back high for the next release
            go_to(rnd(GUARD, T_PS - GUARD));
            set_pd(1);
            // across one edge, and across a few
            pulse_after(k, rnd(T_PS - at, 2 * T_PS - 2 * GUARD));
            set_pd(1);
            pulse_after(k, rnd(2 * T_PS, 5 * T_PS));
            set_pd(1);
            periods(1);
        end

        // seeded random PD: per period, a few PD edges at random offsets; PD stays low long
        // enough, often enough, to reach VALID and beyond
        phase = "random";
        for (int p = 0; p < n_random; p++) begin
            toggles = (pd === 1'b1) ? ((rnd(0, 3) == 0) ? 0 : rnd(1, 3))
                                    : ((rnd(0, 39) == 0) ? rnd(1, 4) : 0);
            at = GUARD;
            for (int i = 0; i < toggles && at < T_PS - GUARD - 600; i++) begin
                at = rnd(at + 500, T_PS - GUARD);
                go_to(at);
                set_pd(!pd);
            end
            finish_period();
        end

        // coverage of the count values at which PD was asserted
        for (k = 0; k <= E_MAX; k++)
            if (pd_at_count[k] == 0 || short_at_count[k] == 0) begin
                $display("COVERAGE: no PD assertion (or no short pulse) at count value %0d", k);
                failures++;
            end
        n_pd = 0; n_short = 0;
        foreach (pd_at_count[i]) begin n_pd += pd_at_count[i]; n_short += short_at_count[i]; end
        $display("pd_assertions = %0d", n_pd);       // at count values 0 .. E_MAX
        $display("short_pd_pulses = %0d", n_short);  // of those, released before the next edge
        $display("wakes_to_valid = %0d", wakes);
        if (checks == 0) begin
            $display("no checks made");
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // P1 edges come from the driver only
    initial begin
        #(400_000_000.0);
        $display("time-out: the bench did not finish");
        $fatal(1);
    end
endmodule
