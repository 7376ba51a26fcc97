// Sleep and wake-up of a retention flop behind a header, with its clamp and a shifter, on the supply-aware models
`timescale 1ns / 1ps

module retention_tb;
    reg tvdd_level, vddl_level, vss_level;
    reg sleep, clk, d, reset_b, save, restore, iso_n, a;
    wire vvdd, q, q_n, clamped, open_clamped, shifted;
    wire open;
    wire tvdd = tvdd_level;
    wire vddl = vddl_level;
    wire vss = vss_level;
    integer checks = 0;
    integer failures = 0;

    LUHDR_X4 header (.SLEEP(sleep), .VDD(vvdd), .TVDD(tvdd), .VSS(vss));
    LURDFF_X1 flop (.D(d), .CLK(clk), .RESET_B(reset_b), .SAVE(save), .RESTORE(restore), .Q(q), .Q_N(q_n),
                    .VDD(vvdd), .TVDD(tvdd), .VSS(vss));
    LUISOLO_X1 clamp (.A(q), .ISO_N(iso_n), .Y(clamped), .VDD(tvdd), .VSS(vss));
    LUISOLO_X1 open_clamp (.A(open), .ISO_N(iso_n), .Y(open_clamped), .VDD(tvdd), .VSS(vss));
    LUSHRCC_X1 shifter (.A(a), .Y(shifted), .VDD(tvdd), .VDDL(vddl), .VSS(vss));

    task check(input string what, input actual, input wanted);
        begin
            checks = checks + 1;
            if (actual !== wanted) begin
                failures = failures + 1;
                $display("FAIL %0s: %b, expected %b at %0t", what, actual, wanted, $time);
            end
        end
    endtask

    task clock_in(input value);
        begin
            d = value;
            #5 clk = 1;
            #5 clk = 0;
            #5;
        end
    endtask

    task pulse_save;
        begin
            #5 save = 1;
            #5 save = 0;
            #5;
        end
    endtask

    task pulse_restore;
        begin
            #5 restore = 1;
            #5 restore = 0;
            #5;
        end
    endtask

    // The steps of the controller, after saving the complement first so that a balloon
    // that kept an old value fails, and with the complement in the flop before the restore
    task sleep_and_wake(input value);
        begin
            clock_in(!value);
            pulse_save;
            clock_in(value);
            pulse_save;
            check("q before sleep", q, value);

            iso_n = 0;
            #5 check("clamp enabled", clamped, 1'b0);
            check("open input clamped", open_clamped, 1'b0);
            sleep = 1;
            #5 check("vvdd in sleep", vvdd, 1'bz);
            check("q in sleep", q, 1'bx);
            check("clamp in sleep", clamped, 1'b0);

            sleep = 0;
            #5 check("vvdd awake", vvdd, 1'b1);
            check("q after power-up", q, 1'bx);
            reset_b = 0;
            #5 check("q in reset", q, 1'b0);
            reset_b = 1;
            #5 clock_in(!value);
            check("q before restore", q, !value);
            pulse_restore;
            check("q restored", q, value);
            check("q_n restored", q_n, !value);
            iso_n = 1;
            #5 check("clamp released", clamped, value);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        tvdd_level = 1;
        vddl_level = 1;
        vss_level = 0;
        sleep = 0;
        clk = 0;
        d = 0;
        reset_b = 0;
        save = 0;
        restore = 0;
        iso_n = 1;
        a = 0;
        #10 reset_b = 1;
        #5 check("q after reset", q, 1'b0);

        // Shifter
        a = 1;
        #5 check("shifter high", shifted, 1'b1);
        vddl_level = 0;
        #5 check("shifter without vddl", shifted, 1'b0);
        vddl_level = 1;
        a = 0;
        #5 check("shifter low", shifted, 1'b0);

        // Retention of both values
        sleep_and_wake(1'b1);
        sleep_and_wake(1'b0);

        // Reset against restore
        clock_in(1'b1);
        reset_b = 0;
        restore = 1;
        #5 check("reset against restore", q, 1'bx);
        restore = 0;
        #5 check("reset alone", q, 1'b0);
        reset_b = 1;

        // Balloon without TVDD
        clock_in(1'b1);
        pulse_save;
        iso_n = 0;
        sleep = 1;
        #5 tvdd_level = 0;
        #5 check("shifter without vdd", shifted, 1'bx);
        check("clamp without vdd", clamped, 1'bx);
        tvdd_level = 1;
        sleep = 0;
        #5 reset_b = 0;
        #5 reset_b = 1;
        pulse_restore;
        check("q after the balloon lost tvdd", q, 1'bx);

        $display("retention_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end
endmodule
