* One frame's configuration, at vddd levels
*
* The deck sets .param m_sel gain_sel trim_code and use_test, and drives start_a.

Vrstn rstn_a 0 PWL(0 0 20n 0 20.2n {vddd})
* the configuration loads once the bench clock runs
Vload load_a 0 PWL(0 0 400n 0 400.2n {vddd} 420n {vddd} 420.2n 0)
Vm1 m1_a 0 {vddd*floor(m_sel/2)}
Vm0 m0_a 0 {vddd*(m_sel-2*floor(m_sel/2))}
Vg1 g1_a 0 {vddd*floor(gain_sel/2)}
Vg0 g0_a 0 {vddd*(gain_sel-2*floor(gain_sel/2))}
Vt5 t5_a 0 {vddd*floor(trim_code/32)}
Vt4 t4_a 0 {vddd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vt3 t3_a 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vt2 t2_a 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vt1 t1_a 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vt0 t0_a 0 {vddd*(trim_code-2*floor(trim_code/2))}
Vtest test_a 0 {vddd*use_test}
