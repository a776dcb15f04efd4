* 10 fF on valid and each code pin, for the decks that run the logic
cvalid valid 0 10f
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
