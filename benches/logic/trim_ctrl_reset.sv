// Trim decoder reset test

`timescale 1ns / 1ps

// The block is combinational and has no reset pin. Its reset state is en low, which the pin's
// weak pull-down also gives when nothing drives en. trim may hold anything, or float, until a
// code is written. The tri0 nets stand for those pull-downs.
module crest_trim_ctrl_reset;

    localparam time SETTLE = 5ns;

    logic       en_drive;
    logic [5:0] trim_drive;
    tri0        en;
    tri0  [5:0] trim;
    wire        ena;
    wire        enb;
    wire  [5:0] sel;
    wire  [5:0] selb;

    int states;
    int unknown;

    assign en = en_drive;
    assign trim = trim_drive;

    crest_trim_ctrl dut (.en(en), .trim(trim), .ena(ena), .enb(enb), .sel(sel), .selb(selb));

    // Count the output bits that are X or Z
    task automatic check(input string state);
        logic [13:0] outputs;
        int count;
        outputs = {ena, enb, sel, selb};
        count = 0;
        for (int bit_index = 0; bit_index < 14; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        states++;
        unknown += count;
        if (count > 0)
            $display("FAIL %s: %0d unknown outputs, ena %b enb %b sel %b selb %b", state, count, ena, enb, sel, selb);
        else
            $display("trim_ctrl reset: %s, outputs known", state);
    endtask

    initial begin
        states = 0;
        unknown = 0;

        // Power-up: en driven low, trim never written
        en_drive = 1'b0;
        #SETTLE;
        check("en low, trim not yet driven");

        trim_drive = 6'bxxxxxx;
        #SETTLE;
        check("en low, trim unknown");

        trim_drive = 6'bzzzzzz;
        #SETTLE;
        check("en low, trim floating");

        trim_drive = 6'b10x1z0;
        #SETTLE;
        check("en low, trim partly unknown");

        // en left floating, held low by its pull-down
        en_drive = 1'bz;
        trim_drive = 6'bxxxxxx;
        #SETTLE;
        check("en floating, trim unknown");

        trim_drive = 6'bzzzzzz;
        #SETTLE;
        check("en floating, trim floating");

        $display("trim_ctrl reset: %0d states, %0d unknown output bits", states, unknown);
        $display("unknown_outputs = %0d", unknown);
        $display("trim_ctrl reset done");
        $finish;
    end

endmodule
