// Written for tests/test_wakeup_tb.py: the gated clock's phase at LEVEL ends LATE_NS late, so the phase after
// it lasts 10 ns less LATE_NS, against the 9 ns bound
`timescale 1ns / 1ps
module disturb;
    parameter LEVEL = 1'b0;
    parameter real LATE_NS = 1.1;

    initial begin
        wait (wakeup_tb.tick == 20);
        @(wakeup_tb.dut.gated_clock);
        if (wakeup_tb.dut.gated_clock !== LEVEL)
            @(wakeup_tb.dut.gated_clock);
        #9.9 force wakeup_tb.dut.gated_clock = LEVEL;
        #(0.1 + LATE_NS) release wakeup_tb.dut.gated_clock;
    end
endmodule
