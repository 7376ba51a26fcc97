// Written for tests/test_wakeup_tb.py: the controller's SAVE stays high for a second tick
`timescale 1ns / 1ps
module disturb;
    initial begin
        @(posedge wakeup_tb.dut.save_vddl);
        @(posedge wakeup_tb.clk32);
        force wakeup_tb.dut.save_vddl = 1'b1;
        @(posedge wakeup_tb.clk32);
        release wakeup_tb.dut.save_vddl;
    end
endmodule
