// Self-checking testbench of etaclamp_ctrl against its reference model

`timescale 1ns / 1ps

module etaclamp_ctrl_tb;

    localparam int STATES = 6;
    localparam int SETTLE_NS = 5;
    localparam int HOLD_NS = 20;
    localparam int WATCHDOG_NS = 100_000;

    logic en;
    logic ready_b_level;
    wire  ready_b = ready_b_level;
    wire  en_i, en_n, ready;
    wire  model_en_i, model_en_n, model_ready;

    int checks = 0;
    int failures = 0;
    int changes = 0;

    etaclamp_ctrl dut (.en, .ready_b, .en_i, .en_n, .ready);
    etaclamp_ctrl_model model (.en, .ready_b, .en_i(model_en_i), .en_n(model_en_n), .ready(model_ready));

    always @(en_i or en_n or ready) changes++;

    // Input states
    // The four combinations, then ready_b unknown and floating while the bias is off.
    function automatic logic state_en(int state);
        case (state)
            2, 3:    return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    function automatic logic state_ready_b(int state);
        case (state)
            0, 2:    return 1'b0;
            1, 3:    return 1'b1;
            4:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic string state_name(int state);
        return $sformatf("en %b ready_b %b", state_en(state), state_ready_b(state));
    endfunction

    // Checks
    task automatic check(input string moment, input string name, input logic seen, input logic wanted);
        checks++;
        if ($isunknown(wanted)) begin
            failures++;
            $display("FAIL at %0t, %s: the model gives %s no value", $time, moment, name);
        end else if (seen !== wanted) begin
            failures++;
            $display("FAIL at %0t, %s: %s is %b, the model gives %b", $time, moment, name, seen, wanted);
        end
    endtask

    task automatic compare(input string moment);
        check(moment, "en_i", en_i, model_en_i);
        check(moment, "en_n", en_n, model_en_n);
        check(moment, "ready", ready, model_ready);
    endtask

    task automatic settle(input string moment);
        int settled_changes;
        #SETTLE_NS;
        compare(moment);
        settled_changes = changes;
        #HOLD_NS;
        checks++;
        if (changes != settled_changes) begin
            failures++;
            $display("FAIL at %0t, %s: outputs moved %0d times after settling", $time, moment, changes - settled_changes);
        end
        compare(moment);
    endtask

    task automatic apply(input int state);
        en = state_en(state);
        ready_b_level = state_ready_b(state);
    endtask

    // Every transition between every pair of states
    initial begin
        for (int from = 0; from < STATES; from++) begin
            for (int to = 0; to < STATES; to++) begin
                if (from == to)
                    continue;
                apply(from);
                settle(state_name(from));
                apply(to);
                settle({state_name(from), " to ", state_name(to)});
            end
        end
        $display("result: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial $timeformat(-9, 1, " ns", 0);

    initial begin
        #WATCHDOG_NS;
        $display("FAIL: watchdog at %0t", $time);
        $fatal(1);
    end

endmodule
