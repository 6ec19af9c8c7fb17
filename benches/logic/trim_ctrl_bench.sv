// Trim decoder testbench

`timescale 1ns / 1ps

module crest_trim_ctrl_bench;

    localparam int CODE_MIN = -32;
    localparam int CODE_MAX = 31;
    localparam time SETTLE = 5ns;

    logic       en;
    logic [5:0] trim;
    wire        ena;
    wire        enb;
    wire  [5:0] sel;
    wire  [5:0] selb;

    int checks;
    int failures;

    crest_trim_ctrl dut (.en(en), .trim(trim), .ena(ena), .enb(enb), .sel(sel), .selb(selb));

    // Reference decoder
    // Enabled, the sel side takes code + 32 units and the selb side the other 63 - (code + 32).
    // Disabled, both sides of every pair are off and ena is low.
    function automatic logic [13:0] expected(input logic enable, input int code);
        int units;
        units = code + 32;
        if (enable === 1'b1)
            return {1'b1, 1'b0, 6'(units), 6'(63 - units)};
        return {1'b0, 1'b1, 6'd0, 6'd0};
    endfunction

    // Compare every output with the reference
    task automatic compare(input string step, input logic enable, input int code, input logic [13:0] want);
        logic [13:0] got;
        got = {ena, enb, sel, selb};
        checks += 4;
        if (got[13] !== want[13]) report(step, enable, code, "ena", 6'(got[13]), 6'(want[13]));
        if (got[12] !== want[12]) report(step, enable, code, "enb", 6'(got[12]), 6'(want[12]));
        if (got[11:6] !== want[11:6]) report(step, enable, code, "sel", got[11:6], want[11:6]);
        if (got[5:0] !== want[5:0]) report(step, enable, code, "selb", got[5:0], want[5:0]);
    endtask

    task automatic report(input string step, input logic enable, input int code, input string name,
                          input logic [5:0] got, input logic [5:0] want);
        failures++;
        $display("FAIL %s, en %b, trim %0d (%b): %s is %b, expected %b",
                 step, enable, code, 6'(code), name, got, want);
    endtask

    // Drive one state and check it after the outputs settle
    task automatic apply(input string step, input logic enable, input int code);
        en = enable;
        trim = 6'(code);
        #SETTLE;
        compare(step, enable, code, expected(enable, code));
    endtask

    initial begin
        checks = 0;
        failures = 0;

        $display("trim_ctrl bench: every code, disabled");
        for (int code = CODE_MIN; code <= CODE_MAX; code++)
            apply("disabled", 1'b0, code);

        $display("trim_ctrl bench: every code, enabled, rising and falling");
        for (int code = CODE_MIN; code <= CODE_MAX; code++)
            apply("enabled, rising", 1'b1, code);
        for (int code = CODE_MAX; code >= CODE_MIN; code--)
            apply("enabled, falling", 1'b1, code);

        $display("trim_ctrl bench: enable edges at every code");
        for (int code = CODE_MIN; code <= CODE_MAX; code++) begin
            apply("before the rising edge", 1'b0, code);
            apply("after the rising edge", 1'b1, code);
            apply("after the falling edge", 1'b0, code);
        end

        // Move en and trim in the same step, as a tester writing both in one cycle does
        $display("trim_ctrl bench: enable edges with the code changing");
        for (int code = CODE_MIN; code <= CODE_MAX; code++) begin
            apply("enable with a new code", 1'b1, code);
            apply("disable with a new code", 1'b0, CODE_MAX + CODE_MIN - code);
        end

        $display("trim_ctrl bench: every code to every other code, enabled");
        for (int from = CODE_MIN; from <= CODE_MAX; from++)
            for (int to = CODE_MIN; to <= CODE_MAX; to++) begin
                apply("code step, from", 1'b1, from);
                apply("code step, to", 1'b1, to);
            end

        // An unknown or floating trim must not reach the outputs while disabled
        $display("trim_ctrl bench: disabled with trim unknown or floating");
        en = 1'b0;
        trim = 6'bxxxxxx;
        #SETTLE;
        compare("disabled, trim unknown", 1'b0, 0, expected(1'b0, 0));
        trim = 6'bzzzzzz;
        #SETTLE;
        compare("disabled, trim floating", 1'b0, 0, expected(1'b0, 0));
        trim = 6'b1x0z1x;
        #SETTLE;
        compare("disabled, trim partly unknown", 1'b0, 0, expected(1'b0, 0));

        $display("trim_ctrl bench: %0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $display("trim_ctrl bench done");
        $finish;
    end

endmodule
