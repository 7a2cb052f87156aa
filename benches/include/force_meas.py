"""Types out the sweep measures of force.sp: for each of the nine trim-code steps, 10 ns before
its end, the code on the TRIM pins (each pin read against vdd/2), the comparator's o2 and d3 and
SIG, and o2 - d3 and SIG / vdd."""

for n in range(9):
    at = f"tsw+tfirst+{n}*tstep-10n"
    for i in range(6):
        print(f".meas tran c{n}_{i} find v(TRIM{i}) at='{at}'")
    code = "+".join(f"{1 << i}*(c{n}_{i}>vdd/2)" for i in range(6))
    print(f".meas tran sweep_code_{n} param='{code}'")
    print(f".meas tran o2_{n} find v(xana.xcomp.o2) at='{at}'")
    print(f".meas tran d3_{n} find v(xana.xcomp.d3) at='{at}'")
    print(f".meas tran sweep_dv_{n} param='o2_{n} - d3_{n}'")
    print(f".meas tran s_{n} find v(SIG) at='{at}'")
    print(f".meas tran sweep_sig_{n} param='s_{n}/vdd'")
