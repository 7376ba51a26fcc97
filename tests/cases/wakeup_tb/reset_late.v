// Written for tests/test_wakeup_tb.py: RESET_B at SW rises LATE_NS late, so it is high LATE_NS less than a
// tick before RESTORE rises, against the bound of a tick less 1 ns
`timescale 1ns / 1ps
module disturb;
    parameter real LATE_NS = 1.1;

    initial begin
        wait (wakeup_tb.tick == 10);
        @(posedge wakeup_tb.dut.reset_b);
        force wakeup_tb.dut.reset_b = 1'b0;
        #(LATE_NS) release wakeup_tb.dut.reset_b;
    end
endmodule
