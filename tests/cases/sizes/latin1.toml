# lengths and capacitor plates in µm, counts are whole instances

[q1]
instances = 20
nx = 2

[r_series]
w = 4.0
l = 0.5

[c_in]
w = 60.0
l = 60.0

[r_input_shunt]
w = 0.5
l = 19.0

[r_feedback]
w = 2.0
l = 7.5

[c_feedback]
instances = 2
w = 100.0
l = 50.0

[r_ballast]
w = 2.0
l = 0.8

[q_ref]
instances = 3
nx = 1

[r_ref_base]
w = 0.5
l = 8.0

[c_ref]
w = 60.0
l = 60.0

[q_diode]
instances = 4
nx = 1

[q_ptat]
instances = 4
nx = 8

[r_ptat]
segments = 2
w = 0.5
l = 36.0

[m_source]
w = 20.0
l = 1.0
ng = 4

[m_diode]
w = 20.0
l = 1.0
ng = 4

[m_mirror]
w = 150.0
l = 1.0
ng = 30

[m_sense_source]
w = 2.5
l = 1.0
ng = 1

[m_sense_diode]
w = 0.5
l = 0.13
ng = 1

[m_sense]
w = 1.0
l = 0.13
ng = 1

[m_pullup]
w = 0.3
l = 8.0
ng = 1

[m_clear]
w = 0.5
l = 0.13
ng = 1

[m_start]
w = 0.5
l = 0.13
ng = 1

[m_reference_off]
w = 1.0
l = 0.13
ng = 1

[m_vbe_off]
w = 0.5
l = 0.13
ng = 1

[m_input_p]
w = 0.15
l = 1.0
ng = 1

[m_input_stack]
devices = 8
w = 0.15
l = 0.13

[m_enable_p]
w = 0.3
l = 0.13
ng = 1

[m_enable_n]
w = 0.15
l = 0.13
ng = 1

[m_inverter_p]
w = 1.0
l = 0.13
ng = 1

[m_inverter_n]
w = 0.5
l = 0.13
ng = 1

[m_base_off]
w = 2.0
l = 0.13
ng = 1
