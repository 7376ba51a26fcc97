// Wake-up block: AON_L counts 32 kHz ticks on VDDL and steps the switched domain through sleep and wake-up,
// AON_H shifts the controller's signals to 1.2 V, synchronises the clock enable and clamps SW's outputs, and
// SW adds the events of each active window to a total that the LURDFF_X1 balloons keep through every sleep.
// Our cells, the clock gate and the buffers on the crossings are instantiated by name; the rest is synthesised.
`timescale 1ns / 1ps

module wakeup (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout TVDD,
    inout VSS,
`endif
    input clk32,
    input rst_n,
    input [15:0] period,
    input clk,
    input sensor_event,
    output [7:0] total,
    output [3:0] state
);
    // Controller outputs on VDDL
    wire sleep_vddl, save_vddl, restore_vddl, iso_n_vddl, reset_b_vddl, enable_vddl;

    // Shifted to TVDD, into SW
    wire sleep, save, restore, reset_b, run, gated_clock;
    wire [7:0] total_sw;

    aon_l aon_l (
        .clk32(clk32),
        .rst_n(rst_n),
        .period(period),
        .sleep(sleep_vddl),
        .save(save_vddl),
        .restore(restore_vddl),
        .iso_n(iso_n_vddl),
        .reset_b(reset_b_vddl),
        .clock_enable(enable_vddl),
        .state(state)
    );

    aon_h aon_h (
`ifdef USE_POWER_PINS
        .VDDL(VDDL),
        .TVDD(TVDD),
        .VSS(VSS),
`endif
        .clk(clk),
        .rst_n_vddl(rst_n),
        .sleep_vddl(sleep_vddl),
        .save_vddl(save_vddl),
        .restore_vddl(restore_vddl),
        .iso_n_vddl(iso_n_vddl),
        .reset_b_vddl(reset_b_vddl),
        .enable_vddl(enable_vddl),
        .total_sw(total_sw),
        .sleep(sleep),
        .save(save),
        .restore(restore),
        .reset_b(reset_b),
        .run(run),
        .gated_clock(gated_clock),
        .total(total)
    );

    sw sw (
`ifdef USE_POWER_PINS
        .TVDD(TVDD),
        .VSS(VSS),
`endif
        .gated_clock(gated_clock),
        .reset_b(reset_b),
        .save(save),
        .restore(restore),
        .sleep(sleep),
        .run(run),
        .sensor_event(sensor_event),
        .total(total_sw)
    );
endmodule


// Power controller, one step per 32 kHz tick. Its outputs are registered, so that no decoding glitch reaches
// an asynchronous pin in SW, and every one of them is low in reset, the state that the shifters give while
// VDDL is missing.
module aon_l #(
    parameter ACTIVE_TICKS = 4
) (
    input clk32,
    input rst_n,
    input [15:0] period,
    output reg sleep,
    output reg save,
    output reg restore,
    output reg iso_n,
    output reg reset_b,
    output reg clock_enable,
    output reg [3:0] state
);
    localparam [3:0] START = 4'd0,
                     WAKE_RELEASE = 4'd1,
                     WAKE_RESTORE = 4'd2,
                     WAKE_OPEN = 4'd3,
                     ACTIVE = 4'd4,
                     SLEEP_STOP = 4'd5,
                     SLEEP_SAVE = 4'd6,
                     SLEEP_CLAMP = 4'd7,
                     ASLEEP = 4'd8,
                     WAKE_POWER = 4'd9,
                     WAKE_RESET = 4'd10;

    // Ticks spent in the current state, this one included
    reg [15:0] elapsed;
    reg saved;
    reg [3:0] next;

    wire [15:0] limit = (state == ACTIVE) ? ACTIVE_TICKS[15:0] : period;
    wire done = elapsed >= limit;

    // After reset nothing has been saved, so the first wake-up skips the restore, which would load the
    // balloons' power-up state
    always @(*) begin
        case (state)
            START: next = WAKE_RELEASE;
            WAKE_RELEASE: next = saved ? WAKE_RESTORE : WAKE_OPEN;
            WAKE_RESTORE: next = WAKE_OPEN;
            WAKE_OPEN: next = ACTIVE;
            ACTIVE: next = done ? SLEEP_STOP : ACTIVE;
            SLEEP_STOP: next = SLEEP_SAVE;
            SLEEP_SAVE: next = SLEEP_CLAMP;
            SLEEP_CLAMP: next = ASLEEP;
            ASLEEP: next = done ? WAKE_POWER : ASLEEP;
            WAKE_POWER: next = WAKE_RESET;
            WAKE_RESET: next = WAKE_RELEASE;
            default: next = START;
        endcase
    end

    always @(posedge clk32 or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            elapsed <= 16'd0;
            saved <= 1'b0;
            sleep <= 1'b0;
            save <= 1'b0;
            restore <= 1'b0;
            iso_n <= 1'b0;
            reset_b <= 1'b0;
            clock_enable <= 1'b0;
        end else begin
            state <= next;
            elapsed <= (next == state) ? elapsed + 16'd1 : 16'd1;
            if (next == SLEEP_SAVE)
                saved <= 1'b1;
            sleep <= next == ASLEEP;
            save <= next == SLEEP_SAVE;
            restore <= next == WAKE_RESTORE;
            iso_n <= next == WAKE_OPEN || next == ACTIVE || next == SLEEP_STOP || next == SLEEP_SAVE;
            reset_b <= next != START && next != WAKE_RESET;
            clock_enable <= next == ACTIVE;
        end
    end
endmodule


// Always-on cells at 1.2 V: shifters on every signal from AON_L, the clock enable's synchroniser, the clock
// gate of SW and the clamps on SW's outputs
module aon_h (
`ifdef USE_POWER_PINS
    inout VDDL,
    inout TVDD,
    inout VSS,
`endif
    input clk,
    input rst_n_vddl,
    input sleep_vddl,
    input save_vddl,
    input restore_vddl,
    input iso_n_vddl,
    input reset_b_vddl,
    input enable_vddl,
    input [7:0] total_sw,
    output sleep,
    output save,
    output restore,
    output reset_b,
    output run,
    output gated_clock,
    output [7:0] total
);
    wire rst_n, iso_n, clock_enable;

`ifdef USE_POWER_PINS
    `define LUMORA_SHIFTER_SUPPLY .VDD(TVDD), .VDDL(VDDL), .VSS(VSS),
    `define LUMORA_CLAMP_SUPPLY .VDD(TVDD), .VSS(VSS),
`else
    `define LUMORA_SHIFTER_SUPPLY
    `define LUMORA_CLAMP_SUPPLY
`endif

    wire rst_n_shifted, sleep_shifted, save_shifted, restore_shifted, iso_n_shifted, reset_b_shifted;

    LUSHRCC_X1 shift_reset (`LUMORA_SHIFTER_SUPPLY .A(rst_n_vddl), .Y(rst_n_shifted));
    LUSHRCC_X1 shift_sleep (`LUMORA_SHIFTER_SUPPLY .A(sleep_vddl), .Y(sleep_shifted));
    LUSHRCC_X1 shift_save (`LUMORA_SHIFTER_SUPPLY .A(save_vddl), .Y(save_shifted));
    LUSHRCC_X1 shift_restore (`LUMORA_SHIFTER_SUPPLY .A(restore_vddl), .Y(restore_shifted));
    LUSHRCC_X1 shift_iso_n (`LUMORA_SHIFTER_SUPPLY .A(iso_n_vddl), .Y(iso_n_shifted));
    LUSHRCC_X1 shift_reset_b (`LUMORA_SHIFTER_SUPPLY .A(reset_b_vddl), .Y(reset_b_shifted));
    LUSHRCC_X1 shift_enable (`LUMORA_SHIFTER_SUPPLY .A(enable_vddl), .Y(clock_enable));

    // The shifter's output stage alone gives 2.6 to 8 ns slews into these loads at ss. The crossings are
    // don't-touch in the flow, so their buffers are placed here, on TVDD, by name.
    sg13g2_buf_2 drive_reset (.A(rst_n_shifted), .X(rst_n));
    sg13g2_buf_4 drive_sleep (.A(sleep_shifted), .X(sleep));
    sg13g2_buf_2 drive_save (.A(save_shifted), .X(save));
    sg13g2_buf_2 drive_restore (.A(restore_shifted), .X(restore));
    sg13g2_buf_2 drive_iso_n (.A(iso_n_shifted), .X(iso_n));
    sg13g2_buf_4 drive_reset_b (.A(reset_b_shifted), .X(reset_b));

    // Two-flop synchroniser of the enable into the port clock's domain. SW sees its output as run, and the
    // gate opens one port cycle after run rises and closes one cycle after it falls, so SW's last clock edge
    // sees run low and adds the window's events to the total.
    reg [1:0] enable_sync;
    reg gate_enable;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync <= 2'b00;
            gate_enable <= 1'b0;
        end else begin
            enable_sync <= {enable_sync[0], clock_enable};
            gate_enable <= enable_sync[1];
        end
    end

    assign run = enable_sync[1];

    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gated_clock));

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : clamps
            LUISOLO_X1 clamp (`LUMORA_CLAMP_SUPPLY .A(total_sw[i]), .ISO_N(iso_n), .Y(total[i]));
        end
    endgenerate

`undef LUMORA_SHIFTER_SUPPLY
`undef LUMORA_CLAMP_SUPPLY
endmodule


// Switched domain on VVDD from its headers: the event counter on kit flops, which RESET_B clears after every
// wake-up, and the retained total in LURDFF_X1
module sw #(
    // One a SW row of the planned floorplan, more than SW's current needs; lumora.headercount checks it
    parameter HEADERS = 8
) (
`ifdef USE_POWER_PINS
    inout TVDD,
    inout VSS,
`endif
    input gated_clock,
    input reset_b,
    input save,
    input restore,
    input sleep,
    input run,
    input sensor_event,
    output [7:0] total
);
`ifdef USE_POWER_PINS
    wire VVDD;
`endif

    genvar i;
    generate
        // A header has no signal output, so synthesis must keep it
        for (i = 0; i < HEADERS; i = i + 1) begin : headers
`ifdef USE_POWER_PINS
            (* keep *) LUHDR_X4 header (.VDD(VVDD), .TVDD(TVDD), .VSS(VSS), .SLEEP(sleep));
`else
            (* keep *) LUHDR_X4 header (.SLEEP(sleep));
`endif
        end
    endgenerate

    // sensor_event is synchronous to the port clock
    (* keep *) reg [7:0] count;

    always @(posedge gated_clock or negedge reset_b) begin
        if (!reset_b)
            count <= 8'd0;
        else if (run && sensor_event)
            count <= count + 8'd1;
    end

    wire [7:0] sum = run ? total : total + count;

    generate
        for (i = 0; i < 8; i = i + 1) begin : bits
`ifdef USE_POWER_PINS
            LURDFF_X1 flop (.VDD(VVDD), .TVDD(TVDD), .VSS(VSS),
                          .D(sum[i]), .CLK(gated_clock), .RESET_B(reset_b), .SAVE(save), .RESTORE(restore),
                          .Q(total[i]), .Q_N());
`else
            LURDFF_X1 flop (.D(sum[i]), .CLK(gated_clock), .RESET_B(reset_b), .SAVE(save), .RESTORE(restore),
                          .Q(total[i]), .Q_N());
`endif
        end
    endgenerate
endmodule
