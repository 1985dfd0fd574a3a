// Threshold code register and leap-frog switch decode of one madstep channel.
module madstep_ctrl (
    input  logic        clk,         // 50 MHz
    input  logic        rst_n,       // asynchronous, active low
    input  logic        load,
    input  logic [7:0]  code_in,
    input  logic        en_in,
    output logic [7:0]  code,
    output logic        en,
    output logic [32:0] tap_en,
    output logic [32:0] tap_en_n,
    output logic [8:0]  sub_en,
    output logic [8:0]  sub_en_n
);

    // CODE REGISTER
    // Reset holds the channel masked at the highest threshold until the first load.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 8'd255;
            en   <= 1'b0;
        end else if (load) begin
            code <= code_in;
            en   <= en_in;
        end
    end

    // MAIN DECODE
    logic [4:0]  main_code;
    logic [31:0] main_select;

    assign main_code   = code[7:3];
    assign main_select = 32'd1 << main_code;

    // Tap t is on for main codes t-1 and t.
    assign tap_en = {main_select, 1'b0} | {1'b0, main_select};

    assign tap_en_n = ~tap_en;

    // SUB DECODE
    logic [2:0] sub_code;
    logic [8:0] sub_select;

    assign sub_code   = code[2:0];
    assign sub_select = 9'd1 << sub_code;

    // An odd main code reverses the sub-string, so node k takes sub code 8-k.
    for (genvar node = 0; node < 9; node++) begin : orientation
        assign sub_en[node] = main_code[0] ? sub_select[8 - node] : sub_select[node];
    end

    assign sub_en_n = ~sub_en;

endmodule
