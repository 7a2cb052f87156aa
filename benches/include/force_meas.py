"""Types out the sweep measures of force.sp: for each of the nine trim-code steps, the code,
the comparator's o2 and d3 and SIG at the end of the step, and o2 - d3 and SIG / vdd."""

for n in range(9):
    at = f"tsw+tfirst+{n}*tstep-10n"
    print(f".meas tran sweep_code_{n} find v(kk) at='{at}'")
    print(f".meas tran o2_{n} find v(xana.xcomp.o2) at='{at}'")
    print(f".meas tran d3_{n} find v(xana.xcomp.d3) at='{at}'")
    print(f".meas tran sweep_dv_{n} param='o2_{n} - d3_{n}'")
    print(f".meas tran s_{n} find v(SIG) at='{at}'")
    print(f".meas tran sweep_sig_{n} param='s_{n}/vdd'")
