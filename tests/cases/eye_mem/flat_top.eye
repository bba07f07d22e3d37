# flat top over phases 3 to 6 (phase 5 one level short), a lone peak at phase 12
# the even span rounds toward phase 8, so phase 5 is taken
max_age 0

scan
#  0123456789abcdef
15 ################
14 ################
13 ###.#..#####.###
12 ##......####.###
11 ##.......##...##
10 ##............##
 9 #..............#
 8 ................
 7 #..............#
 6 #.............##
 5 ##.......##...##
 4 ##......###...##
 3 ###..#.#####.###
 2 ####.###########
 1 ################
 0 ################

expect max_run 11 best_phase 5 mid_half 17 area 114
