# Start of a hold sweep for cell_mc.sp, written to out as an ngspice script
#
# The start is the last point at or below -10 mV of the grid that a sweep from -50 mV steps through. ngspice
# adds the step once a point and reads a number as its digits times a power of ten, and a start an ulp or two
# off that grid moved DRV by up to 6 uV. So the start is written in 17 digits that read back as exactly that point.

function parsed(text,    sign, mantissa, power, decimals, i, c) {
    sign = 1
    if (substr(text, 1, 1) == "-") {
        sign = -1
        text = substr(text, 2)
    }
    decimals = -1
    for (i = 1; i <= length(text); i++) {
        c = substr(text, i, 1)
        if (c == "e") {
            power = substr(text, i + 1) + 0
            break
        }
        if (c == ".") {
            decimals = 0
        } else {
            mantissa = 10 * mantissa + c
            if (decimals >= 0)
                decimals++
        }
    }
    if (decimals > 0)
        power -= decimals
    return sign * mantissa * 10 ^ power
}

BEGIN {
    increment = parsed(step)
    start = parsed("-0.05")
    while (start + increment <= -0.01)
        start += increment

    # the first 15 of the 17 digits, then the last two searched
    power = 17 - int(log(-start) / log(10))
    head = int(-start * 10 ^ (power - 2)) - 1
    for (tail = 0; tail < 200; tail++) {
        text = sprintf("-%.0f%02d", head + int(tail / 100), tail % 100) "e-" power
        if (parsed(text) == start) {
            printf "*ng_script\nset bottom = \"%s\"\n", text > out
            exit
        }
    }

    # no start on the grid, so the deck stops before its sweeps
    printf "*ng_script\necho hold_bounds: no digits for the grid point %.17g\nquit\n", start > out
}
