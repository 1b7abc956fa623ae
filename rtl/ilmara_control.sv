// -----------------------------------------------------------------------------
// ilmara_control.sv: test-mode serial register of the channel
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// A load edge copies the word and leaves the shift register as it is, so the
// same word can be loaded again without shifting.
module ilmara_control (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       load,
    input  logic       rst_n,
    input  logic [3:0] trim_in,
    output logic [3:0] trim,
    output logic [1:0] tsel,
    output logic       fire
);

    logic [7:0] shift;
    logic [7:0] word;

    // shift and load
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= 8'h00;
            word  <= 8'h00;
        end else if (load) begin
            word <= shift;
        end else begin
            shift <= {shift[6:0], sdi};
        end
    end

    // fields
    assign trim = word[0] ? word[4:1] : trim_in;
    assign tsel = word[6:5];
    assign fire = word[7];

endmodule
