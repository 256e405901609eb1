# Calibration

The calibration logic (olenta_cal, SystemVerilog) is not built yet. This note fixes the
rules that it and its testbench must follow.

On a rising edge of CAL_START the logic raises CAL_SHORT, so both Cs1 bottom plates
sample VCM. After 256 cycles it runs a binary search over TRIM[5:0], MSB first. Each step
sets the bit under test, waits 64 cycles and sums BS as +1 and -1 over a window of 32768
cycles. TRIM + 1 raises the input-referred offset by one LSB, so the converter reads the
input as higher. A positive sum therefore means too high a code, and the bit is cleared.
A seventh window counts the neighbouring code, and the code with the smaller magnitude
of sum is kept. At the end CAL_SHORT falls and CAL_DONE rises.

The search aborts, with TRIM back at 32 and CAL_DONE low, when the bitstream is missing:

- every bit of a window is equal, or
- BS keeps one value for 64 consecutive cycles anywhere in a window.

The second rule catches a bitstream that stops partway through a window. Such a window
still holds both values, and its sum alone looks like a large offset.

| Case for the testbench | Expected |
|---|---|
| offsets of both signs over the trim range, including k LSB plus and minus a small step | residual at most 0.5 mV |
| BS stuck from the start of a window | abort |
| BS stuck halfway through the seventh window | abort |
