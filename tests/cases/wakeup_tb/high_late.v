// Written for tests/test_wakeup_tb.py: a gated clock pulse that rises LATE_NS late and so is high 10 ns less
// LATE_NS, against the 9 ns bound
`timescale 1ns / 1ps
module disturb;
    parameter real LATE_NS = 1.1;

    initial begin
        wait (wakeup_tb.tick == 20);
        @(negedge wakeup_tb.dut.gated_clock);
        #9.9 force wakeup_tb.dut.gated_clock = 1'b0;
        #(0.1 + LATE_NS) release wakeup_tb.dut.gated_clock;
    end
endmodule
