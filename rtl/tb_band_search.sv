// Self-checking bench of band_search around the behavioural model's band map (Icarus).
//
// Reads, from the run folder (written by diatank.logic):
//   vco_map.txt  rows `temp_c band f_lo f_mid f_hi`: the VCO at VTUNE 0.2, 0.6 (mid) and 1.0 V
//   targets.txt  rows `temp_c f_hz`: one search each
// A stand-in VCO (testbench only) toggles vco_div at f(band, VTUNE mid, temperature) / 32 from
// the map. Each search gets target = round(f / 32 x WINDOW / 40 MHz). A search fails where the
// target lies outside the chosen band's VTUNE range at that temperature, where busy, hold_mid or
// done break their protocol, or where a count it read is more than 2 off the map's. A search
// that doesn't end within MAX_CYCLES clk cycles, or an input that can't be read, prints `error:`
// and stops the run.
// Prints one `search ...` line per target, then `searches = N` and `failures = N`.
`timescale 1ns / 1fs
module tb_band_search;
    localparam real F_CLK   = 40.0e6;
    localparam real T_CLK   = 25.0;         // ns
    localparam int  N_TEMP  = 8;            // room for the map's temperatures
    localparam int  N_TGT   = 4096;
    parameter  int  MAX_CYCLES = 20000;     // per search: 4 windows and settles take under 5600

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, vco_div = 1'b0;
    logic [15:0] target = '0;
    logic [2:0]  band;
    logic        hold_mid, busy, done;

    band_search dut (.*);

    always #(T_CLK / 2) clk = ~clk;

    // ---------------------------------------------------------------- the map
    int  temps [N_TEMP];
    int  n_temps = 0;
    real f_lo [N_TEMP][8], f_mid [N_TEMP][8], f_hi [N_TEMP][8];
    int  t_of [N_TGT];
    real f_of [N_TGT];
    int  n_tgt = 0;
    int  ti_now = 0;                        // the stand-in VCO's temperature

    function automatic int temp_index(input int t);
        for (int i = 0; i < n_temps; i++) if (temps[i] == t) return i;
        return -1;
    endfunction

    task automatic read_inputs;
        int fd, r, t, b, i;
        real a, m, h;
        bit  have [N_TEMP][8];
        fd = $fopen("vco_map.txt", "r");
        if (fd == 0) begin $display("error: can't open vco_map.txt"); $finish; end
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%d %d %e %e %e\n", t, b, a, m, h);
            if (r == -1) break;
            if (r != 5 || b < 0 || b > 7 || !(a > 0.0) || !(m > 0.0) || !(h > 0.0)) begin
                $display("error: garbled vco_map.txt row (%0d fields read)", r); $finish;
            end
            i = temp_index(t);
            if (i < 0) begin
                if (n_temps == N_TEMP) begin $display("error: too many temperatures"); $finish; end
                i = n_temps; temps[i] = t; n_temps++;
            end
            if (have[i][b]) begin $display("error: band %0d at %0d C twice", b, t); $finish; end
            have[i][b] = 1;
            f_lo[i][b] = a; f_mid[i][b] = m; f_hi[i][b] = h;
        end
        $fclose(fd);
        for (i = 0; i < n_temps; i++)
            for (b = 0; b < 8; b++)
                if (!have[i][b]) begin
                    $display("error: band %0d missing at %0d C", b, temps[i]); $finish;
                end
        fd = $fopen("targets.txt", "r");
        if (fd == 0) begin $display("error: can't open targets.txt"); $finish; end
        while (!$feof(fd)) begin
            r = $fscanf(fd, "%d %e\n", t, a);
            if (r == -1) break;
            if (r != 2 || temp_index(t) < 0 || !(a > 0.0) || n_tgt == N_TGT) begin
                $display("error: garbled targets.txt row, or a temperature not in the map"); $finish;
            end
            t_of[n_tgt] = t; f_of[n_tgt] = a; n_tgt++;
        end
        $fclose(fd);
        if (n_tgt == 0) begin $display("error: no targets"); $finish; end
    endtask

    // ---------------------------------------------------------------- the stand-in VCO
    // vco_div at f(band, VTUNE mid) / 32; a band change takes effect from the next half period.
    initial begin
        #3.1;                               // an arbitrary phase against clk
        forever #(16.0e9 / f_mid[ti_now][$isunknown(band) ? 4 : band]) vco_div = ~vco_div;
    end

    // ---------------------------------------------------------------- each count
    // Every count the search reads (its internal bus n, where it records it) is held to the map:
    // within 2 of f_mid / 32 x the window (one from quantisation, one from the crossing).
    int count_err = 0;                      // worst count error of the search in progress
    always @(posedge clk)
        if (dut.state == dut.DRAINING && (!dut.ack || dut.timer == 0)) begin : each_count
            real want;
            int  err;
            want = f_mid[ti_now][band] / 32.0 * dut.WINDOW / F_CLK;
            err  = $rtoi(dut.n > want ? dut.n - want + 0.5 : want - dut.n + 0.5);
            if (err > count_err) count_err = err;
        end

    // ---------------------------------------------------------------- searches
    int failures = 0;

    initial begin
        int  cycles, bad, tgt;
        real ft, a, h, lo, hi;
        read_inputs();
        #(3 * T_CLK + 0.3) rst_n = 1'b1;
        repeat (4) @(negedge clk);
        for (int k = 0; k < n_tgt; k++) begin
            ft     = f_of[k];
            ti_now = temp_index(t_of[k]);
            tgt    = $rtoi(ft / 32.0 * dut.WINDOW / F_CLK + 0.5);
            bad    = 0;
            count_err = 0;
            target = 16'(tgt);
            start  = 1'b1;
            @(negedge clk);
            start  = 1'b0;
            target = ~16'(tgt);             // the search must use the value latched at start
            if (busy !== 1'b1 || done !== 1'b0) bad = 1;    // a new search has begun
            cycles = 0;
            while (!done) begin
                if (busy !== 1'b1 || hold_mid !== 1'b1 || done !== 1'b0) bad = 1;
                if (cycles == MAX_CYCLES) begin
                    $display("error: search %0d (%0d C, %.4f GHz) did not end within %0d cycles",
                             k, t_of[k], ft / 1e9, MAX_CYCLES);
                    $finish;
                end
                @(negedge clk);
                cycles++;
            end
            // after the end: done held, busy and hold_mid low, band steady
            repeat (8) begin
                if (done !== 1'b1 || busy !== 1'b0 || hold_mid !== 1'b0) bad = 1;
                @(negedge clk);
            end
            if ($isunknown(band)) begin
                bad = 1; lo = 0.0; hi = 0.0;
            end else begin
                a  = f_lo[ti_now][band];
                h  = f_hi[ti_now][band];
                lo = a < h ? a : h;
                hi = a < h ? h : a;
                if (ft < lo || ft > hi) bad = 1;
            end
            if (count_err > 2) bad = 1;
            failures += bad;
            $display("search %0d C %.6e Hz target %0d band %0d range %.6e %.6e cycles %0d count_err %0d %s",
                     t_of[k], ft, tgt, band, lo, hi, cycles, count_err, bad ? "FAIL" : "pass");
        end
        $display("searches = %0d", n_tgt);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
