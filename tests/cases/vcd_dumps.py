"""Small dumps for the VCD reader tests, typed in; each test writes the one it needs."""

SMALL = """\
$date
	small dump for the reader tests
$end
$version
	hand-written
$end
$timescale
	10ns
$end
$scope module top $end
$var reg 1 ! clk $end
$var wire 4 " count [3:0] $end
$scope module inner $end
$var wire 1 ! clk_copy $end
$var real 1 # level $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment values at the start $end
#0
$dumpvars
0!
bx "
r0.5 #
$end
#5
1!
b1 "
#10
0!
b1010 "
r-1.25 #
#10
b1011 "
#15
1!
bz1 "
#20
0!
"""

# line 12 is a vector value with a digit that no dump has
GARBLED = """\
$timescale 1ps $end
$scope module top $end
$var reg 1 ! clk $end
$var wire 4 " count [3:0] $end
$upscope $end
$enddefinitions $end
#0
0!
b0000 "
#100
1!
b01q1 "
#200
0!
"""
