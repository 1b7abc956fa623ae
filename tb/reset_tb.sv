// -----------------------------------------------------------------------------
// reset_tb.sv: unknown outputs of the controller after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    logic       sclk    = 1'bx;
    logic       sdi     = 1'bx;
    logic       load    = 1'bx;
    logic       rst_n   = 1'bx;
    logic [3:0] trim_in = 4'b1010;
    logic [3:0] trim;
    logic [1:0] tsel;
    logic       fire;

    int unknowns = 0;
    int counts   = 0;

    ilmara_control control (.*);

    task automatic count_unknowns(input string when);
        logic [6:0] outputs = {trim, tsel, fire};
        int         found   = 0;

        for (int index = 0; index < 7; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                found++;
            end
        end
        if (found > 0) begin
            $display("FAIL %s: %0d unknown output bits (trim %b, tsel %b, fire %b)",
                     when, found, trim, tsel, fire);
        end
        unknowns += found;
        counts++;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 count_unknowns("reset asserted with sclk, sdi and load unknown");

        repeat (4) begin
            #10 sclk = 1'b1;
            #10 sclk = 1'b0;
        end
        count_unknowns("sclk toggled in reset with sdi and load unknown");

        sdi  = 1'b0;
        load = 1'b0;
        #10 rst_n = 1'b1;
        #10 count_unknowns("reset released");

        load = 1'b1;
        #10 sclk = 1'b1;
        #10 sclk = 1'b0;
        load = 1'b0;
        #10 count_unknowns("first load after reset");

        $display("reset_checks = %0d", counts);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
