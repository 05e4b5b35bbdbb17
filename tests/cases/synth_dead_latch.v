// RTL for tests/synth: the always block leaves `spare` unassigned when sel is low (Yosys's proc
// reports a latch for it), but nothing reads spare, so the optimisation removes that latch: no
// latch is left in the design (the same shape as the do_sub/do_swap latches of ORFS's gcd).
module synth_dead_latch (input wire sel, input wire a, input wire b, output reg y);
    reg spare;
    always @(*) begin
        y = a & b;
        if (sel)
            spare = a;
    end
endmodule
