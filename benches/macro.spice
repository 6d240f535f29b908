* lacoil macro in the bench fixture

Xlacoil vdda vddd 0 tank tref iref vth clk en ready noosc code0 code1 code2 code3 code4 code5 fout lacoil

* Pin wiring
Cready ready 0 10f
Cnoosc noosc 0 10f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
