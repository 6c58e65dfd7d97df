// band_search: picks diatank's 3-bit band code for a target frequency, with VTUNE held mid.
//
// Each step counts rising edges of vco_div (the VCO divided by 32) over a window of WINDOW
// reference cycles. A binary search (code 0 is the highest frequency) finds the lowest-frequency
// band whose count is at or above the target; it then keeps the nearer of that band and the next
// one down, comparing their two counts with the target (design review, second reading, case 3:
// the plain search's last band can miss a target that its neighbour reaches).
//
// Clock-domain crossing: the window enable `win` is made in the clk domain, synchronised into the
// vco_div domain (two flops), where it gates the counter; its synchronised copy comes back to the
// clk domain (two flops) as `ack`. The count is read only after ack has fallen, so the counter has
// stopped more than a clk cycle before: a stable bus, read once (no gray code needed).
// Constraints for the flow: win -> win_v[0] and win_v[1] -> ack_s[0] are synchroniser inputs;
// cnt -> cnt_q is a held bus, bounded by one clk period.
module band_search #(
    // 1280 cycles of 40 MHz = 32 us: one count step is then 32 x 40 MHz / 1280 = 1 MHz of VCO
    // frequency (the count reads f in MHz), well under the smallest adjacent overlap, a third of
    // a band (30 MHz on the tests' stand-in map, bands 6/7 at 125 C); each count is within a step
    // of quantisation and one of the crossing. Up to four windows: a search takes under 140 us.
    // WINDOW, SETTLE and ACK_WAIT are each at least 1.
    parameter int WINDOW   = 1280,
    // 2 us after each band change before counting, for the tank and VTUNE to settle
    parameter int SETTLE   = 80,
    // clk cycles allowed for ack to fall after the window (it takes about 4); a stopped VCO
    // ends the wait instead, and its count is then a broken VCO's anyway
    parameter int ACK_WAIT = 16
) (
    input  logic        clk,        // reference, 40 MHz
    input  logic        rst_n,      // asynchronous, active low
    input  logic        start,      // one clk cycle: begin a search (ignored while busy)
    input  logic        vco_div,    // VCO / 32, asynchronous to clk
    input  logic [15:0] target,     // expected count at the target frequency (latched at start)
    output logic [2:0]  band,       // BAND2..0
    output logic        hold_mid,   // high while searching: VTUNE held mid
    output logic        busy,
    output logic        done        // high from the end of a search until the next start
);
    localparam int TMAX = (WINDOW > SETTLE ? WINDOW : SETTLE) > ACK_WAIT ?
                          (WINDOW > SETTLE ? WINDOW : SETTLE) : ACK_WAIT;
    localparam int TW = $clog2(TMAX + 1);

    logic win;                      // the window, made in the clk domain

    // ---------------------------------------------------------------- vco_div domain
    // Reset straight from rst_n: when it is released, win is low, so every flop here already
    // holds its reset value at its input and a release near a vco_div edge changes nothing.
    logic [1:0]  win_v;             // win synchronised
    logic        win_d;             // win_v[1] one edge later: the window's first edge
    logic [15:0] cnt;               // vco_div edges seen inside the window

    always_ff @(posedge vco_div or negedge rst_n)
        if (!rst_n) begin
            win_v <= '0;
            win_d <= 1'b0;
            cnt   <= '0;
        end else begin
            win_v <= {win_v[0], win};
            win_d <= win_v[1];
            if (win_v[1] && !win_d)
                cnt <= 16'd1;               // first edge of the window clears and counts
            else if (win_v[1] && cnt != 16'hffff)
                cnt <= cnt + 16'd1;         // saturate rather than wrap
        end

    // ---------------------------------------------------------------- clk domain
    // Reset asserted at once, released on a clk edge (two-flop reset synchroniser).
    logic [1:0] rst_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_q <= '0;
        else        rst_q <= {rst_q[0], 1'b1};
    wire rst_c_n = rst_q[1];

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, DRAINING, DECIDING} state_t;

    state_t      state;
    logic [TW-1:0] timer;
    logic [1:0]  ack_s;             // win_v[1] back in the clk domain
    logic        seen;              // ack rose during this window (vco_div is running)
    logic [15:0] tgt;
    logic [1:0]  bitpos;            // the code bit being tried: 2, 1, 0
    logic        last_meas;         // measuring band 0 after the search, its count not yet known
    logic [2:0]  lo_code, hi_code;  // lowest band at or above the target; the band below it
    logic [15:0] lo_cnt, hi_cnt;
    logic        lo_ok, hi_ok;

    always_ff @(posedge clk or negedge rst_c_n)
        if (!rst_c_n) ack_s <= '0;
        else          ack_s <= {ack_s[0], win_v[1]};

    wire         ack   = ack_s[1];
    wire  [15:0] n     = seen ? cnt : 16'd0;       // a VCO that never counted reads 0
    wire         above = n >= tgt;                 // this band reaches the target at VTUNE mid
    wire  [2:0]  base  = above ? band : lo_code;   // the code bits kept so far
    // distances of the two bands around the target, both non-negative where they are compared
    wire  [15:0] d_lo  = lo_cnt - tgt;
    wire  [15:0] d_hi  = tgt - hi_cnt;

    always_ff @(posedge clk or negedge rst_c_n)
        if (!rst_c_n) begin
            state     <= IDLE;
            timer     <= '0;
            win       <= 1'b0;
            seen      <= 1'b0;
            tgt       <= '0;
            bitpos    <= 2'd2;
            last_meas <= 1'b0;
            lo_code   <= 3'd0;
            hi_code   <= 3'd0;
            lo_cnt    <= '0;
            hi_cnt    <= '0;
            lo_ok     <= 1'b0;
            hi_ok     <= 1'b0;
            band      <= 3'd4;      // the middle code until a search has run
            hold_mid  <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start) begin
                        tgt       <= target;
                        bitpos    <= 2'd2;
                        last_meas <= 1'b0;
                        lo_code   <= 3'd0;
                        lo_ok     <= 1'b0;
                        hi_ok     <= 1'b0;
                        band      <= 3'd4;
                        hold_mid  <= 1'b1;
                        busy      <= 1'b1;
                        done      <= 1'b0;
                        timer     <= TW'(SETTLE - 1);
                        state     <= SETTLING;
                    end
                SETTLING:
                    if (timer == '0) begin
                        win   <= 1'b1;
                        seen  <= 1'b0;
                        timer <= TW'(WINDOW - 1);
                        state <= COUNTING;
                    end else
                        timer <= timer - 1'b1;
                COUNTING: begin
                    if (ack) seen <= 1'b1;
                    if (timer == '0) begin
                        win   <= 1'b0;
                        timer <= TW'(ACK_WAIT - 1);
                        state <= DRAINING;
                    end else
                        timer <= timer - 1'b1;
                end
                DRAINING:
                    if (!ack || timer == '0) begin
                        // the count has stopped: record it against the code just counted
                        if (last_meas || above) begin
                            lo_code <= band;
                            lo_cnt  <= n;
                            lo_ok   <= 1'b1;
                        end else begin
                            hi_code <= band;
                            hi_cnt  <= n;
                            hi_ok   <= 1'b1;
                        end
                        timer <= TW'(SETTLE - 1);
                        if (!last_meas && bitpos != 2'd0) begin
                            bitpos <= bitpos - 2'd1;
                            band   <= base | (3'd1 << (bitpos - 2'd1));
                            state  <= SETTLING;
                        end else if (!last_meas && !above && !lo_ok) begin
                            // every trial fell below the target: band 0 was never counted
                            last_meas <= 1'b1;
                            band      <= 3'd0;
                            state     <= SETTLING;
                        end else
                            state <= DECIDING;
                    end else
                        timer <= timer - 1'b1;
                DECIDING: begin
                    if (!hi_ok || lo_cnt < tgt)
                        band <= lo_code;    // band 7 still at or above, or band 0 below the target
                    else if (d_hi < d_lo)
                        band <= hi_code;    // the next band down is nearer
                    else
                        band <= lo_code;
                    hold_mid <= 1'b0;
                    busy     <= 1'b0;
                    done     <= 1'b1;
                    state    <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
endmodule
