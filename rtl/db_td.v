`timescale 1ns/1ps

// The double-bound controller moves the TPM code Q in steps of 2^s until the
// replica pair of the comparator being placed reads its trip point inside
// [VDREF_L, VDREF_H] twice at the same Q, then holds Q, clears T and raises
// READY. The transient detector sets T again on any change of the unit gates
// once the blanking count after the hold has ended. The clock only runs while
// T is high, while the blanking count runs, at a load of Q_INIT and while the
// reset is released.
module db_td #(
    parameter S_START = 4,
    parameter S_MAX = 4,
    parameter BLANK = 20
) (
    input  wire        clk,
    input  wire        rst_b,
    input  wire [11:0] q_init,
    input  wire        q_load,
    input  wire [3:0]  vg,
    input  wire [3:0]  rh,
    input  wire [3:0]  rl,
    output reg  [11:0] q,
    output wire        ready,
    output reg         t
);

    localparam BLANK_BITS = $clog2(BLANK + 1);

    reg  [1:0]            reset_sync;
    wire                  reset_n = reset_sync[1];
    reg                   enable_latched;
    wire                  gclk;

    reg  [3:0]            vg_meta, vg_sync, vg_prev;
    reg  [3:0]            rh_meta, rh_sync, rl_meta, rl_sync;
    reg  [1:0]            age;
    reg  [1:0]            sel;
    reg                   sel_valid;
    reg  [3:0]            s;
    reg                   up, dir_valid, near, skip, seen_inside;
    reg                   held, warm, armed;
    reg  [3:0]            vg_ref;
    reg  [BLANK_BITS-1:0] blank_count;

    // clock gate
    wire blanking = (blank_count != 0);
    wire enable = t | blanking | q_load | ~reset_n;

    always @*
        if (!clk)
            enable_latched = enable;

    assign gclk = clk & enable_latched;

    // reset release, counted on the gated clock
    always @(posedge gclk or negedge rst_b)
        if (!rst_b)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // comparator being judged
    wire [3:0] vg_change = vg_sync ^ vg_prev;
    wire [1:0] changed = vg_change[3] ? 2'd3 : vg_change[2] ? 2'd2 : vg_change[1] ? 2'd1 : 2'd0;
    wire [1:0] lowest_off = vg_sync[0] ? 2'd0 : vg_sync[1] ? 2'd1 : vg_sync[2] ? 2'd2 : 2'd3;
    wire [1:0] judged = (|vg_change) ? changed : sel_valid ? sel : lowest_off;

    // replica reads
    wire read_high = rh_sync[judged];
    wire read_low = rl_sync[judged];
    wire inside = read_high & ~read_low;
    wire raise = read_high & read_low;

    // Step rule. Near the window a decision is made every second cycle, but
    // the synchroniser adds two cycles, so each read there still shows Q from
    // before the last move. S_MAX must keep a step well below the window
    // width in codes, or the search overshoots on every move and never holds.
    wire        decide = t & (age == 2'd2) & ~skip & ~q_load;
    wire        reverse = dir_valid & (raise != up);
    wire [3:0]  s_used = (reverse && s != 0) ? s - 4'd1 : s;
    wire [3:0]  s_after = reverse ? s_used : (s_used >= S_MAX) ? S_MAX : s_used + 4'd1;
    wire [12:0] stride = 13'd1 << s_used;
    wire [12:0] q_up = {1'b0, q} + stride;
    wire [12:0] q_down = {1'b0, q} - stride;
    wire [11:0] q_step = raise ? (q_up[12] ? 12'd4095 : q_up[11:0]) : (q_down[12] ? 12'd0 : q_down[11:0]);
    wire        hold = decide & inside & seen_inside;

    // code state at the end of blanking
    wire [1:0] check_sel = warm ? lowest_off : sel;
    wire       blank_last = (blank_count == 1);
    wire       code_state_ok = (vg_sync == (4'b1111 << check_sel));

    // transient detector
    wire t_set = ~reset_n | (armed & (vg != vg_ref));

    always @(posedge gclk or posedge t_set)
        if (t_set)
            t <= 1'b1;
        else if (q_load)
            t <= 1'b0;
        else if (hold)
            t <= 1'b0;
        else if (!t && blank_last && !code_state_ok)
            t <= 1'b1;

    assign ready = held & ~t;

    // Synchronisers have no reset. The clock runs during the reset release,
    // so they are full again before the first decision.
    always @(posedge gclk) begin
        vg_meta <= vg;
        vg_sync <= vg_meta;
        vg_prev <= vg_sync;
        rh_meta <= rh;
        rh_sync <= rh_meta;
        rl_meta <= rl;
        rl_sync <= rl_meta;
    end

    always @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            q <= q_init;
            age <= 2'd0;
            sel <= 2'd0;
            sel_valid <= 1'b0;
            s <= S_START;
            up <= 1'b0;
            dir_valid <= 1'b0;
            near <= 1'b0;
            skip <= 1'b0;
            seen_inside <= 1'b0;
            held <= 1'b0;
            warm <= 1'b0;
            armed <= 1'b0;
            vg_ref <= 4'b0;
            blank_count <= 0;
        end else begin
            if (!t)
                age <= 2'd0;
            else if (age != 2'd2)
                age <= age + 2'd1;

            if (q_load) begin
                q <= q_init;
                held <= 1'b1;
                warm <= 1'b1;
                armed <= 1'b0;
                blank_count <= BLANK;
            end else if (t) begin
                held <= 1'b0;
                armed <= 1'b0;
                blank_count <= 0;

                // Gate changes count from the third edge of a search, the
                // first at which the synchronised gates were sampled after
                // T rose.
                if (age == 2'd0) begin
                    sel_valid <= 1'b0;
                    s <= S_START;
                    dir_valid <= 1'b0;
                    near <= 1'b0;
                    skip <= 1'b0;
                    seen_inside <= 1'b0;
                end else if (age == 2'd2) begin
                    if (|vg_change) begin
                        sel <= changed;
                        sel_valid <= 1'b1;
                    end
                    if (!decide) begin
                        skip <= 1'b0;
                    end else if (inside) begin
                        near <= 1'b1;
                        skip <= 1'b1;
                        seen_inside <= 1'b1;
                        if (seen_inside) begin
                            sel <= judged;
                            held <= 1'b1;
                            warm <= 1'b0;
                            blank_count <= BLANK;
                        end
                    end else begin
                        q <= q_step;
                        s <= s_after;
                        up <= raise;
                        dir_valid <= 1'b1;
                        near <= near | reverse;
                        skip <= near | reverse;
                        seen_inside <= 1'b0;
                    end
                end
            end else if (blanking) begin
                // Edges inside blanking are ignored. The last count checks
                // that the gates show the held code state and arms the
                // detector, or restarts the search through t.
                blank_count <= blank_count - 1'b1;
                if (blank_last) begin
                    if (code_state_ok) begin
                        armed <= 1'b1;
                        vg_ref <= vg_sync;
                    end else begin
                        held <= 1'b0;
                    end
                end
            end
        end

endmodule
