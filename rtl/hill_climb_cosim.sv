// ---------------------------------------------------------------------------
// hill_climb_cosim.sv   one-vector wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------
//
// d_cosim hands each vector over most significant bit first, so the nodes
// of the d_cosim instance are listed in the order of this table.
//
//   din   node        dout   node
//   4     clk         11     done
//   3     rst_n       10     strobe
//   2     en           9     track_now
//   1     rf_on        8     track_best
//   0     better     7:4     trim[3:0]
//                    3:0     code[3:0]

`timescale 1ns/1ps

module hill_climb_cosim (
    input  logic [4:0]  din,
    output logic [11:0] dout
);

    hill_climb search (
        .clk        (din[4]),
        .rst_n      (din[3]),
        .en         (din[2]),
        .rf_on      (din[1]),
        .better     (din[0]),
        .code       (dout[3:0]),
        .trim       (dout[7:4]),
        .track_best (dout[8]),
        .track_now  (dout[9]),
        .strobe     (dout[10]),
        .done       (dout[11])
    );

endmodule
