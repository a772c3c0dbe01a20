* Static tune code from {code}
Vt0 t0s 0 {vdd*(code-2*floor(code/2))}
Vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4s 0 {vdd*floor(code/16)}
