revtrim whole macro, SEARCH 20 ns before a TCLK edge and ITEST forced 40 us before SEARCH
.param search_on = 89.98u search_off = 235u itest_on = 49.98u tester = 1.010u
.include harness.inc
.include search.inc
.end
