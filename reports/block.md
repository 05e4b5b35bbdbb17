# Block place and route

Written by `python -m stscl.flow` (make block); do not edit.

## stscl_wake: FLOW FAILED

19 instances (11 STSCL gates): cmos2scl x5, scl2cmos x2, scl_and2 x1, scl_and2_sfb_1 x1, scl_buf x2, scl_buf_sfb_1 x1, scl_buf_vpwr x1, scl_mux2 x1, scl_mux2_sfb_1 x1, scl_replica_bias x1, scl_xor2 x2, scl_xor2_sfb_1 x1.

The flow stopped with:

```
stscl_wake: pins without an access point after 8 placement repairs: out_wake0/A_N x1s/VBP (the cells' li1 pins need room for an mcon; log /work/main/build/block/openroad.log)
```

Run time before the stop: 41 s.  Logs in `build/block/`.
