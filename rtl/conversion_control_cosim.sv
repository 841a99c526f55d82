// Conversion control for d_cosim

`timescale 1ns / 1ps

// The Icarus shim of d_cosim maps each port in declaration order, most
// significant bit first, and carries at most 32 bits a port. The outputs are
// therefore split in two vectors.
module conversion_control_cosim (
    input  logic [10:0] din,
    output logic [1:0]  status,
    output logic [31:0] count
);

    conversion_control control (
        .CLK   (din[10]),
        .RST_N (din[9]),
        .PD    (din[8]),
        .OSC   (din[7]),
        .NPER  (din[6:0]),
        .DONE  (status[1]),
        .FAULT (status[0]),
        .COUNT (count)
    );

endmodule
