* Analog test mux: vr4 or vr3 to the atest pad, open with test low
.subckt test_mux vr4 vr3 atest test atest_sel vdd vss

* input inverters
xm_test_p test_n test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; logic, minimum length
xm_test_n test_n test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; logic, minimum length
xm_sel_p sel_n atest_sel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic, minimum length
xm_sel_n sel_n atest_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; logic, minimum length

* vr4 enable, NOR of test_n and atest_sel
xm_en4_pa en4_mid test_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic, minimum length
xm_en4_pb en4 atest_sel en4_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; logic, minimum length
xm_en4_na en4 test_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; logic, minimum length
xm_en4_nb en4 atest_sel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; logic, minimum length
xm_en4_inv_p en4_n en4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic, minimum length
xm_en4_inv_n en4_n en4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic, minimum length

* vr3 enable, NOR of test_n and sel_n
xm_en3_pa en3_mid test_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; logic, minimum length
xm_en3_pb en3 sel_n en3_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; logic, minimum length
xm_en3_na en3 test_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; logic, minimum length
xm_en3_nb en3 sel_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; logic, minimum length
xm_en3_inv_p en3_n en3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; logic, minimum length
xm_en3_inv_n en3_n en3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         ; logic, minimum length

* transmission gates
* An input above vdd turns the off PMOS slightly on, so isolation holds only up to vdd.
xm_vr4_p atest en4_n vr4 vdd sg13_lv_pmos w=10u l=0.13u ng=2            ; carries the 0.7 to 1.2 V range, 1.3 kohm worst at 0.7 V
xm_vr4_n atest en4 vr4 vss sg13_lv_nmos w=4u l=0.13u ng=1               ; helps at the low end, where the PMOS is weakest
xm_vr3_p atest en3_n vr3 vdd sg13_lv_pmos w=10u l=0.13u ng=2            ; same as the vr4 gate
xm_vr3_n atest en3 vr3 vss sg13_lv_nmos w=4u l=0.13u ng=1               ; same as the vr4 gate
.ends test_mux
