// Power-up test of etaclamp_ctrl: no output may stay unknown once the inputs settle

`timescale 1ns / 1ps

module etaclamp_ctrl_reset_tb;

    localparam int SETTLE_NS = 5;
    localparam int HOLD_NS = 20;
    localparam int WATCHDOG_NS = 100_000;

    logic en = 1'bx;
    logic ready_b_level = 1'bx;
    wire  ready_b = ready_b_level;
    wire  en_i, en_n, ready;

    int checks = 0;
    int unknown = 0;

    etaclamp_ctrl dut (.en, .ready_b, .en_i, .en_n, .ready);

    task automatic check(input string moment, input string name, input logic seen);
        checks++;
        if ($isunknown(seen)) begin
            unknown++;
            $display("FAIL at %0t, %s: %s is %b", $time, moment, name, seen);
        end
    endtask

    task automatic look(input string moment);
        check(moment, "en_i", en_i);
        check(moment, "en_n", en_n);
        check(moment, "ready", ready);
    endtask

    task automatic settle(input string moment);
        #SETTLE_NS;
        look(moment);
        #HOLD_NS;
        look(moment);
    endtask

    initial begin
        // Supply up, every input unknown
        #SETTLE_NS;
        ready_b_level = 1'bz;
        #SETTLE_NS;

        // Pad pulls enable low, bias off
        en = 1'b0;
        settle("en low, ready_b floating");
        ready_b_level = 1'bx;
        settle("en low, ready_b unknown");

        // Wake, then back to sleep
        en = 1'b1;
        ready_b_level = 1'b0;
        settle("en high, bias starting");
        ready_b_level = 1'b1;
        settle("en high, bias up");
        en = 1'b0;
        settle("en low, ready_b still high");
        ready_b_level = 1'bz;
        settle("en low, ready_b floating again");
        ready_b_level = 1'bx;
        settle("en low, ready_b unknown again");

        $display("result: %0d checks, %0d unknown", checks, unknown);
        $finish;
    end

    initial $timeformat(-9, 1, " ns", 0);

    initial begin
        #WATCHDOG_NS;
        $display("FAIL: watchdog at %0t", $time);
        $fatal(1);
    end

endmodule
