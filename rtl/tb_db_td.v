`timescale 1ns/1ps

// Testbench of db_td on a behavioural quantizer, replicas, power units and output node
module tb_db_td;

    parameter S_START = 4;
    parameter S_MAX = 4;
    parameter BLANK = 20;
    parameter real UNIT_MA = 4.494;
    parameter real LSB_MAX_MV = 0.185;
    parameter real LSB_MIN_MV = 0.010;
    parameter real Q_CENTRE = 125.0;

    // A unit follows its comparator after UNIT_DELAY_NS. We keep it well
    // below the 2 ns of the real comparator and driver, because with 2 ns
    // VOUT slews up to 45 mV/ns past every trip point before a unit responds,
    // and the four units then ring together by about 90 mV at every load.
    // The controller needs one unit toggling alone, which this model only
    // gives when a unit responds before VOUT crosses the next trip point.
    parameter real UNIT_DELAY_NS = 0.3;

    // model
    localparam real STEP_NS = 0.05;
    localparam real C_OUT = 200e-12;
    parameter real VDREF_H = 0.796;
    parameter real VDREF_L = 0.790;
    parameter real VAREF = 0.800;
    localparam real CENTRE = (VDREF_H + VDREF_L) / 2.0;
    localparam real STATE_STEP = 0.010;
    localparam real ASSIST_TAU = 50e-9;
    localparam real ASSIST_LAG = 10e-9;

    reg         clk = 1'b0;
    reg         rst_b = 1'b1;
    reg  [11:0] q_init = 12'd0;
    reg         q_load = 1'b0;
    reg  [3:0]  unit_on = 4'b0;
    reg  [3:0]  rh = 4'b0;
    reg  [3:0]  rl = 4'b0;
    wire [11:0] q;
    wire        ready;
    wire        t;

    db_td #(.S_START(S_START), .S_MAX(S_MAX), .BLANK(BLANK)) dut (
        .clk(clk), .rst_b(rst_b), .q_init(q_init), .q_load(q_load),
        .vg(~unit_on), .rh(rh), .rl(rl), .q(q), .ready(ready), .t(t));

    always #5 clk = ~clk;

    real fit_a, fit_b, shift;
    real unit_current;
    real vout, load, assist, assist_target;
    real replica_delay;
    reg  frozen;
    reg  [11:0] shifted_code = 12'bx;
    reg  [3:0] demand, want_high, want_low;
    integer index;

    initial begin
        fit_b = 4095.0 * LSB_MIN_MV / (LSB_MAX_MV - LSB_MIN_MV);
        fit_a = LSB_MAX_MV * 1e-3 * fit_b;
        unit_current = UNIT_MA * 1e-3;
        vout = VAREF;
        load = 0.0;
        assist = 0.0;
        replica_delay = 5.0;
        frozen = 1'b1;
        demand = 4'b0;
        want_high = 4'b0;
        want_low = 4'b0;
    end

    // f(Q) = A ln(1 + Q/B), so f'(0) = LSB_MAX and f'(4095) = LSB_MIN
    function real tpm_shift(input integer code);
        tpm_shift = fit_a * ($ln(1.0 + code / fit_b) - $ln(1.0 + Q_CENTRE / fit_b));
    endfunction

    function real trip(input integer comparator, input real moved, input leg);
        trip = CENTRE + moved - comparator * STATE_STEP + (leg ? STATE_STEP : 0.0);
    endfunction

    // code that places comparator k in code state k at the centre
    function integer state_code(input integer state);
        state_code = $rtoi(fit_b * ($exp((state * STATE_STEP) / fit_a + $ln(1.0 + Q_CENTRE / fit_b)) - 1.0) + 0.5);
    endfunction

    function integer units(input [3:0] on);
        units = on[0] + on[1] + on[2] + on[3];
    endfunction

    // Model steps sit 25 ps off the clock grid, so no input of the
    // controller changes at a clock edge.
    initial begin
        #0.025;
        forever begin
            if (q !== shifted_code) begin
                shifted_code = q;
                shift = tpm_shift(q);
            end
            for (index = 0; index < 4; index = index + 1) begin
                if (frozen) begin
                    demand[index] = vout < trip(index, shift, 1'b0);
                    unit_on[index] = demand[index];
                    want_high[index] = VDREF_H > trip(index, shift, 1'b0);
                    want_low[index] = VDREF_L > trip(index, shift, 1'b0);
                    rh[index] = want_high[index];
                    rl[index] = want_low[index];
                end else begin
                    if ((vout < trip(index, shift, unit_on[index])) != demand[index]) begin
                        demand[index] = !demand[index];
                        unit_on[index] <= #(UNIT_DELAY_NS) demand[index];
                    end
                    if ((VDREF_H > trip(index, shift, 1'b0)) != want_high[index]) begin
                        want_high[index] = !want_high[index];
                        rh[index] <= #(replica_delay) want_high[index];
                    end
                    if ((VDREF_L > trip(index, shift, 1'b0)) != want_low[index]) begin
                        want_low[index] = !want_low[index];
                        rl[index] <= #(replica_delay) want_low[index];
                    end
                end
            end

            // The assist is an ideal source that pulls VOUT to VAREF with
            // ASSIST_TAU and follows its target with ASSIST_LAG.
            assist_target = load - units(unit_on) * unit_current + C_OUT * (VAREF - vout) / ASSIST_TAU;
            if (assist_target < 0.0)
                assist_target = 0.0;
            if (assist_target > unit_current)
                assist_target = unit_current;
            if (frozen)
                assist = assist_target;
            else if (t)
                assist = 0.0;
            else
                assist = assist + (assist_target - assist) * STEP_NS * 1e-9 / ASSIST_LAG;

            if (!frozen)
                vout = vout + (units(unit_on) * unit_current + assist - load) * STEP_NS * 1e-9 / C_OUT;
            #(STEP_NS);
        end
    end

    // Cycles are gated clock edges while t is high, summed over the
    // searches of a case. A search that ends in a hold prints its own line.
    integer cycles = 0;
    integer search_cycles = 0;
    integer search_start = 0;
    reg in_case = 1'b0;
    reg [8*20:1] case_name;

    always @(posedge t)
        search_cycles = 0;

    always @(posedge dut.gclk)
        if (t) begin
            if (search_cycles == 0)
                search_start = q;
            search_cycles = search_cycles + 1;
            cycles = cycles + 1;
        end

    always @(posedge ready)
        if (in_case && search_cycles > 0) begin
            #0.1;
            $display("search %0s start %0d held %0d comparator %0d cycles %0d",
                case_name, search_start, q, dut.sel, search_cycles);
        end

    task ramp(input real to);
        real from;
        integer part;
        begin
            from = load;
            for (part = 1; part <= 10; part = part + 1)
                #0.01 load = from + (to - from) * part / 10.0;
        end
    endtask

    // reset held between two clock edges
    task reset(input [11:0] code);
        begin
            @(negedge clk);
            q_init = code;
            #1 rst_b = 1'b0;
            #2 rst_b = 1'b1;
        end
    endtask

    // load of code after reset, with the model held at rest
    task warm_start(input [11:0] code, input real current);
        begin
            frozen = 1'b1;
            vout = VAREF;
            load = current;
            reset(code);
            repeat (2) @(negedge clk);
            q_load = 1'b1;
            @(negedge clk);
            q_load = 1'b0;
            #0.5 frozen = 1'b0;
            wait_armed(2000);
        end
    endtask

    // bounded waits, so that a stuck controller fails its case
    task wait_armed(input real limit);
        real start;
        begin
            start = $realtime;
            while (!dut.armed && $realtime - start < limit)
                #1;
            #50;
        end
    endtask

    // the next hold: t rises, then ready
    task wait_hold(input real limit);
        real start;
        begin
            start = $realtime;
            while (t !== 1'b1 && $realtime - start < limit)
                #0.1;
            while (ready !== 1'b1 && $realtime - start < limit)
                #0.1;
        end
    endtask

    // until ready and the armed detector have held for 1 us, or the limit
    task settle(input real limit);
        real start;
        integer quiet;
        begin
            start = $realtime;
            quiet = 0;
            while ($realtime - start < limit && quiet < 1000) begin
                #1;
                if (ready && dut.armed)
                    quiet = quiet + 1;
                else
                    quiet = 0;
            end
        end
    endtask

    integer passed = 0;
    integer failed = 0;

    task begin_case(input [8*20:1] name);
        begin
            case_name = name;
            cycles = 0;
            in_case = 1'b1;
        end
    endtask

    task report;
        real held;
        reg pass;
        begin
            in_case = 1'b0;
            held = trip(dut.sel, tpm_shift(q), 1'b0);
            pass = ready === 1'b1 && held >= VDREF_L && held <= VDREF_H;
            if (pass)
                passed = passed + 1;
            else
                failed = failed + 1;
            $display("case %0s cycles %0d ready %0d held_trip_mV %.2f window %0s",
                case_name, cycles, ready, held * 1e3, pass ? "PASS" : "FAIL");
        end
    endtask

    // Every case ends within a fixed time, and this is the last guard.
    initial begin
        #400000;
        $display("bench stopped at its time limit");
        $finish;
    end

    initial begin
        $display("bench S_START %0d S_MAX %0d BLANK %0d unit_mA %.3f lsb_mV %.4f %.4f replica_ns %.1f unit_ns %.2f state_codes %0d %0d %0d %0d",
            S_START, S_MAX, BLANK, UNIT_MA, LSB_MAX_MV, LSB_MIN_MV, replica_delay, UNIT_DELAY_NS,
            state_code(0), state_code(1), state_code(2), state_code(3));

        warm_start(state_code(0), 1e-3);
        begin_case("first_step");
        ramp(9e-3);
        settle(6000);
        report;

        // second step after the first hold and its blanking
        warm_start(state_code(0), 1e-3);
        ramp(9e-3);
        settle(6000);
        begin_case("second_step");
        ramp(5e-3);
        settle(6000);
        report;

        // a step a few cycles after a hold, inside its blanking count
        warm_start(state_code(2), 9e-3);
        ramp(1e-3);
        wait_hold(6000);
        begin_case("step_in_blanking");
        repeat (BLANK / 4 + 1) @(posedge clk);
        #2.5;
        ramp(5e-3);
        settle(6000);
        report;

        warm_start(state_code(2), 9e-3);
        begin_case("step_down");
        ramp(1e-3);
        settle(6000);
        report;

        // one unit carries the load exactly
        warm_start(state_code(0), 1e-3);
        begin_case("matched_load");
        ramp(unit_current);
        settle(6000);
        report;

        // search from Q = 0 after reset, no unit needed
        frozen = 1'b1;
        vout = VAREF;
        load = 0.5e-3;
        begin_case("start_low");
        reset(12'd0);
        #0.5 frozen = 1'b0;
        settle(6000);
        report;

        replica_delay = 12.0;
        warm_start(state_code(0), 1e-3);
        begin_case("slow_replicas");
        ramp(9e-3);
        settle(6000);
        report;
        replica_delay = 5.0;

        // reset and search, then a warm start on top, then a step
        frozen = 1'b1;
        vout = VAREF;
        load = 1e-3;
        reset(12'd0);
        #0.5 frozen = 1'b0;
        settle(6000);
        @(negedge clk);
        q_init = state_code(0);
        q_load = 1'b1;
        @(negedge clk);
        q_load = 1'b0;
        wait_armed(2000);
        begin_case("reset_warm");
        ramp(9e-3);
        settle(6000);
        report;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
