revtrim whole macro, search with ITEST stepping on at SEARCH
.param search_on = 71u search_off = 235u itest_on = 71u tester = 1u
.include harness.inc
.include search.inc
.end
