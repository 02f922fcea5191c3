# a bench from another kit

bench trip tests/cases/problem_nokit.sp
