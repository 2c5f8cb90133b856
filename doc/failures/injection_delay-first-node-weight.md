# Heavier units on the first load node

Bits 0 to 3 load the first falling node of the line. In the first version that node was driven straight from `in`, whose edge from the reference shaper is slower than an edge inside the line, so its units added about 10 % more delay than those of bits 4 and 5 on inner nodes. On the delay bench at typical the steps at codes 15 to 16 and 31 to 32 fell to 2.57 ps and 2.09 ps against a mean step of 2.96 ps.

Two buffer stages now sit between `in` and the first load node, so every load node is driven from an inner edge. A smaller error remains and changes sign over the corners. On the delay bench the step from 31 to 32 is 2.24 ps at typical (mean 2.99 ps), 2.72 ps at slow (mean 4.10 ps) and 2.79 ps at fast (mean 2.34 ps), well inside the step limits.
