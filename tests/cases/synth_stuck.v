// For the toggle report of make synth-check (tests/synth/test_vectors.py): `rare` is the AND of
// 16 inputs, 1 in 65536 random vectors, so 2000 random vectors never toggle it; `any` (their OR)
// toggles.  Written for the project's tests.
module synth_stuck (input wire [15:0] a, output wire rare, output wire any);
    assign rare = &a;
    assign any = |a[1:0];
endmodule
