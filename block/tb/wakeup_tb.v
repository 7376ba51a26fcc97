// Two sleep and wake-up cycles of the wake-up block with a free-running port clock. It checks the controller's
// steps against the sequence table, RESET_B against RESTORE at SW's pins, the gated clock's pulses, the event
// counter after every wake-up and the total through every sleep, and prints PASS or FAIL.
`timescale 1ns / 1ps

module wakeup_tb;
    localparam real TICK_NS = 1.0e9 / 32768.0;
    localparam real PORT_NS = 20.0;
    localparam PERIOD = 3;
    localparam ACTIVE_TICKS = 4;
    localparam CYCLES = 2;
    localparam SEED = 20261220;

    // A gated clock pulse under 90 % of the port clock's half period is short
    localparam real SHORT_NS = 0.45 * PORT_NS;

    reg clk32 = 1'b0;
    reg clk = 1'b0;
    reg rst_n = 1'b1;
    reg sensor_event = 1'b0;
    reg [15:0] period = PERIOD;
    wire [7:0] total;
    wire [3:0] state;

`ifdef USE_POWER_PINS
    supply1 VDDL, TVDD;
    supply0 VSS;

    wakeup dut (
        .VDDL(VDDL), .TVDD(TVDD), .VSS(VSS),
        .clk32(clk32), .rst_n(rst_n), .period(period), .clk(clk), .sensor_event(sensor_event),
        .total(total), .state(state)
    );
`else
    wakeup dut (
        .clk32(clk32), .rst_n(rst_n), .period(period), .clk(clk), .sensor_event(sensor_event),
        .total(total), .state(state)
    );
`endif

    always #(TICK_NS / 2.0) clk32 = ~clk32;
    always #(PORT_NS / 2.0) clk = ~clk;

    integer seed = SEED;
    always @(negedge clk)
        sensor_event <= ($random(seed) & 3) == 0;

    integer failures = 0;

    task fail(input [8 * 96 - 1:0] what);
        begin
            failures = failures + 1;
            $display("FAIL at %0.3f ns: %0s", $realtime, what);
        end
    endtask

    // Expected controller outputs, one entry per step: {sleep, save, iso_n, reset_b, restore, clock_enable}
    // and the ticks it lasts, 0 for as long as reset is held
    localparam STEPS = 4 + CYCLES * 10;
    reg [5:0] expect_vector [0:STEPS - 1];
    integer expect_ticks [0:STEPS - 1];
    integer step_count = 0;

    task expect_step(input [5:0] vector, input integer ticks);
        begin
            expect_vector[step_count] = vector;
            expect_ticks[step_count] = ticks;
            step_count = step_count + 1;
        end
    endtask

    integer cycle;
    initial begin
        // Reset, then a first wake-up with nothing to restore
        expect_step(6'b000000, 0);
        expect_step(6'b000100, 1);
        expect_step(6'b001100, 1);
        expect_step(6'b001101, ACTIVE_TICKS);
        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            // Going to sleep: clock stopped, SAVE pulse, clamps, SLEEP
            expect_step(6'b001100, 1);
            expect_step(6'b011100, 1);
            expect_step(6'b000100, 1);
            expect_step(6'b100100, PERIOD > 0 ? PERIOD : 1);
            // Waking up: SLEEP low, RESET_B pulse, RESTORE pulse, clamps open, clock started
            expect_step(6'b000100, 1);
            expect_step(6'b000000, 1);
            expect_step(6'b000100, 1);
            expect_step(6'b000110, 1);
            expect_step(6'b001100, 1);
            expect_step(6'b001101, ACTIVE_TICKS);
        end
    end

    // Controller steps, sampled in the middle of every tick
    localparam LAST_TICK = 8 + CYCLES * (ACTIVE_TICKS + 9 + (PERIOD > 0 ? PERIOD : 1)) + ACTIVE_TICKS;
    integer tick = 0;
    integer at = 0;
    integer ticks_in = 0;
    reg [5:0] seen;
    reg started = 1'b0;

    // Totals and events of each active window
    integer events = 0;
    integer windows_checked = 0;
    integer counters_checked = 0;
    reg [7:0] window_total = 8'd0;
    reg [7:0] kept_total = 8'd0;
    reg saved_once = 1'b0;
    reg first_edge = 1'b0;

    reg [5:0] previous = 6'b000000;
    reg in_step = 1'b1;

    always @(negedge clk32) begin
        tick = tick + 1;
        seen = {dut.sleep_vddl, dut.save_vddl, dut.iso_n_vddl, dut.reset_b_vddl, dut.restore_vddl, dut.enable_vddl};

        // Once the controller leaves the table, the other checks go on to the last tick
        if (in_step) begin
            if (seen === expect_vector[at] && (expect_ticks[at] == 0 || ticks_in < expect_ticks[at]))
                ticks_in = ticks_in + 1;
            else if (at + 1 < step_count && seen === expect_vector[at + 1]
                     && (expect_ticks[at] == 0 ? ticks_in > 0 : ticks_in == expect_ticks[at])) begin
                at = at + 1;
                ticks_in = 1;
            end else begin
                $display("step %0d of %0d: controller gives %b after %0d ticks, expected %b for %0d ticks or then %b",
                         at, step_count, seen, ticks_in, expect_vector[at], expect_ticks[at],
                         at + 1 < step_count ? expect_vector[at + 1] : 6'bx);
                fail("controller steps out of the sequence table");
                in_step = 1'b0;
            end
        end

        // Clamps just opened: the total must be the one saved before the sleep, or 0 after reset
        if (seen[3] && !previous[3]) begin
            if (total !== (saved_once ? kept_total : 8'd0))
                fail("total after the wake-up differs from the total before the sleep");
            else if (saved_once)
                windows_checked = windows_checked + 1;
            $display("tick %0d: clamps open with total %0d", tick, total);
            window_total = total;
            events = 0;
            first_edge = 1'b1;
        end

        // SAVE just rose, clock stopped, clamps still open
        if (seen[4] && !previous[4]) begin
            if (total !== window_total + events[7:0])
                fail("total before the sleep is not the window's first total plus its events");
            if (dut.sw.count !== events[7:0])
                fail("event counter differs from the events counted");
            $display("tick %0d: window from total %0d with %0d events saves total %0d", tick, window_total,
                     events, total);
            kept_total = total;
            saved_once = 1'b1;
        end
        previous = seen;

        if (started && ^{total, state} === 1'bx)
            fail("x on an output");

        if (in_step && at == step_count - 1 && ticks_in == expect_ticks[at])
            finish;
        else if (tick > LAST_TICK) begin
            if (in_step)
                fail("sequence did not finish");
            finish;
        end
    end

    // Reset from 1 ns, released between two ticks
    initial begin
        #1.0;
        rst_n = 1'b0;
        #(1.3 * TICK_NS);
        rst_n = 1'b1;
        started = 1'b1;
    end

    // Inputs of SW a quarter port cycle before each rising edge
    reg run_before, event_before;
    reg [7:0] count_before;
    always @(negedge clk) begin
        #(PORT_NS / 4.0);
        run_before = dut.run;
        event_before = sensor_event;
        count_before = dut.sw.count;
    end

    // Gated clock: pulse widths, no edge in a SAVE or RESTORE pulse, events of the window
    realtime gated_rise = -1.0;
    realtime gated_fall = -1.0;
    realtime shortest_high = 1.0e12;
    realtime shortest_low = 1.0e12;

    always @(posedge dut.gated_clock) begin
        if (gated_fall >= 0.0 && $realtime - gated_fall < shortest_low)
            shortest_low = $realtime - gated_fall;
        gated_rise = $realtime;
        if (dut.save !== 1'b0 || dut.restore !== 1'b0)
            fail("SW clock edge while SAVE or RESTORE is high");
        if (first_edge) begin
            if (count_before !== 8'd0)
                fail("event counter not zero at the first clock edge after a wake-up");
            counters_checked = counters_checked + 1;
            first_edge = 1'b0;
        end
        if (run_before === 1'b1 && event_before === 1'b1)
            events = events + 1;
    end

    always @(negedge dut.gated_clock) begin
        if (gated_rise >= 0.0 && $realtime - gated_rise < shortest_high)
            shortest_high = $realtime - gated_rise;
        gated_fall = $realtime;
    end

    // RESET_B at SW's pins is high for at least one tick before RESTORE rises; the two shifters' rising delays
    // are equal, so 1 ns covers only rounding
    realtime reset_rise = -1.0;
    realtime least_reset_to_restore = 1.0e12;

    always @(posedge dut.reset_b)
        reset_rise = $realtime;

    // Judged 1 ns after RESTORE rises, so that a RESET_B rise in the same time step is seen
    always @(posedge dut.restore) begin : restore_rise
        realtime rise;
        rise = $realtime;
        #1.0;
        if (reset_rise < 0.0)
            fail("RESTORE rose before RESET_B was ever released");
        else begin
            if (rise - reset_rise < least_reset_to_restore)
                least_reset_to_restore = rise - reset_rise;
            if (rise - reset_rise < TICK_NS - 1.0)
                fail("RESET_B high for less than one 32 kHz tick before RESTORE rose");
        end
    end

    task finish;
        begin
            if (shortest_high < SHORT_NS || shortest_low < SHORT_NS)
                fail("short pulse on the gated clock");
            if (windows_checked != CYCLES)
                fail("fewer wake-ups with a restored total than planned");
            if (counters_checked != CYCLES + 1)
                fail("fewer wake-ups with a checked event counter than planned");
            $display("ticks %0d, wake-ups with a restored total %0d, event counters checked %0d",
                     tick, windows_checked, counters_checked);
            $display("gated clock: shortest high %0.3f ns, shortest low %0.3f ns (short under %0.3f ns)",
                     shortest_high, shortest_low, SHORT_NS);
            $display("least RESET_B rise to RESTORE rise at SW: %0.3f ns (one tick %0.3f ns)",
                     least_reset_to_restore, TICK_NS);
            if (failures == 0) begin
                $display("PASS");
                $finish;
            end else begin
                $display("FAIL: %0d failures", failures);
                $fatal(1);
            end
        end
    endtask
endmodule
