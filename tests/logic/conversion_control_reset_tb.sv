// Conversion control reset test

`timescale 1ns / 1ps

module conversion_control_reset_tb;

    logic        CLK;
    logic        RST_N;
    logic        PD;
    logic        OSC;
    logic [6:0]  NPER;
    logic        DONE;
    logic        FAULT;
    logic [31:0] COUNT;

    conversion_control dut (
        .CLK   (CLK),
        .RST_N (RST_N),
        .PD    (PD),
        .OSC   (OSC),
        .NPER  (NPER),
        .DONE  (DONE),
        .COUNT (COUNT),
        .FAULT (FAULT)
    );

    // Output bits found unknown at any check
    logic [33:0] unknown = '0;

    task automatic check(input string where);
        logic [33:0] outputs;
        int          found;

        outputs = {DONE, FAULT, COUNT};
        found = 0;
        for (int i = 0; i < 34; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown[i] = 1'b1;
                found++;
            end
        $display("%s: %0d unknown output bits", where, found);
    endtask

    task automatic cycles(input int number);
        repeat (number) begin
            #31.25 CLK = 1'b1;
            #31.25 CLK = 1'b0;
        end
    endtask

    initial begin
        $display("conversion control reset test");

        // Assert reset with every input unknown
        CLK = 1'bx;
        PD = 1'bx;
        OSC = 1'bx;
        NPER = 'x;
        RST_N = 1'b0;
        #100;
        check("reset, CLK unknown");

        // Run CLK with the other inputs still unknown
        CLK = 1'b0;
        cycles(8);
        check("reset, CLK running");

        // Toggle the inputs during reset
        PD = 1'b1;
        OSC = 1'b1;
        NPER = 7'd4;
        cycles(2);
        PD = 1'b0;
        OSC = 1'b0;
        cycles(2);
        PD = 1'b1;
        cycles(4);
        check("reset, inputs known");

        // Release reset and run through a release of PD
        RST_N = 1'b1;
        cycles(10);
        check("after reset");
        PD = 1'b0;
        #1;
        check("at PD release");
        cycles(100);
        check("during blanking");
        PD = 1'b1;
        cycles(10);
        check("asleep");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
