* one code line to all 15 cell inputs, each through a driver's 500 ohm
rd1 code d1 500
rd2 code d2 500
rd3 code d3 500
rd4 code d4 500
rd5 code d5 500
rd6 code d6 500
rd7 code d7 500
rd8 code d8 500
rd9 code d9 500
rd10 code d10 500
rd11 code d11 500
rd12 code d12 500
rd13 code d13 500
rd14 code d14 500
rd15 code d15 500
