// Trim decoder

module crest_trim_ctrl (
    input  logic       en,
    input  logic [5:0] trim,
    output logic       ena,
    output logic       enb,
    output logic [5:0] sel,
    output logic [5:0] selb
);

    logic [5:0] code;

    // Convert two's complement to offset binary
    assign code = {~trim[5], trim[4:0]};

    // Force every output known while disabled
    assign ena  = en;
    assign enb  = ~en;
    assign sel  = en ? code : 6'b000000;
    assign selb = en ? ~code : 6'b000000;

endmodule
