* the top-level instance and its loads, placed by an included file as the bench harness does
xdut vdd 0 out_s
+ out_t lesam
is vdd out_s 100n
it vdd out_t 100n
