fusrec lower corner over the trim codes
.include electrode.spice
.include ../circuits/fusrec.spice
.include recording.spice

* Step the 16 codes at the run's temperature, then at 0 C and 70 C. The
* production trim bisects the codes, so the corner must rise with the code
* at every temperature.
.control
save v(out)

* Step the codes at the run temperature
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam trim_code = $code
    reset
    ac dec 20 1m 2k
    meas ac mid_db find vdb(out) at=1e3
    let corner_db = mid_db - 3
    meas ac f_corner when vdb(out)=$&corner_db rise=1
    echo "f_low_run_code$code = $&f_corner"
    destroy all
end

* Step the codes at 0 C
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam trim_code = $code
    reset
    option temp = 0
    ac dec 20 1m 2k
    meas ac mid_db find vdb(out) at=1e3
    let corner_db = mid_db - 3
    meas ac f_corner when vdb(out)=$&corner_db rise=1
    echo "f_low_0c_code$code = $&f_corner"
    destroy all
end

* Step the codes at 70 C
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam trim_code = $code
    reset
    option temp = 70
    ac dec 20 1m 2k
    meas ac mid_db find vdb(out) at=1e3
    let corner_db = mid_db - 3
    meas ac f_corner when vdb(out)=$&corner_db rise=1
    echo "f_low_70c_code$code = $&f_corner"
    destroy all
end
.endc
.end
