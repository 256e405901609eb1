# Decimator

olenta_dec (rtl/olenta_dec.sv) is a sinc3 decimator of BS. Three integrators run at the
1 MHz clock and three combs at the output rate, one word every R clocks. DEC_RATIO selects
R = 64, 128, 256 or 512, and R = 256 is the main setting. A bit counts 1 when BS is high
and 0 when it is low, so each word is the sinc3 sum of the bits, an integer from 0 to R³.
The largest, 2²⁷ at R = 512, fits the 28 bits of every register. The sums are kept modulo
2²⁸ and the integrators wrap freely, which the combs undo exactly because no word can
exceed 2²⁷.

We chain the three integrators and the three combs within one clock, so the word that an
edge registers already holds the bit sampled at that edge. At 1 MHz the six 28-bit adders
in series leave ample slack (see Flow below).

olenta_digital (rtl/olenta_digital.sv) holds olenta_cal and olenta_dec on the same clk,
rst_n and bs, and brings out every port of both. The decimator's ports there carry the
prefix dec_ (dec_ratio, dec_word, dec_valid).

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock, BS is sampled on its rising edge |
| rst_n | input | asynchronous reset of every register, active low |
| bs | input | modulator bitstream, 1 for a positive input |
| ratio[1:0] | input | R = 64, 128, 256, 512 for 0 to 3, sampled on every rising edge |
| word[27:0] | output | last sinc3 sum, unsigned, held until the next output instant |
| valid | output | high for one clock after each word that is free of start-up |

Reset clears every register, so WORD reads 0 and VALID is low.

## Word format

| Quantity | Value |
|---|---|
| word | unsigned, 0 to R³ |
| sum of the taps | R³ (262144, 2097152, 16777216, 134217728 for R = 64 to 512) |
| sum of the bits counted as ±1 | 2 word − R³ |
| input as a fraction of full scale | (2 word − R³) / R³ |
| input in volts, differential | 0.9 V × (2 word − R³) / R³ |

A bitstream stuck at 1 gives R³ and one stuck at 0 gives 0 from the third word on. The
fraction is the mean of the ±1 bits weighted by the sinc3 window, so it equals the input
as a fraction of VREFP − VREFN only as far as the loop itself is linear. A reader that
wants a signed word takes 2 word − R³, which needs 29 bits.

## Rates and delays

Clocks are rising edges of clk, numbered from clock 1, the first edge after reset is
released or the edge that starts the filter after a ratio change. Output instant k is
clock k R, and the word it registers is the sinc3 sum of the bits of clocks k R − 3R + 3
to k R, the bit of clock k R − j weighted by the jth tap of the 3R − 2 taps. VALID is
high during the clock that follows that edge.

| DEC_RATIO | R | Output rate | Group delay | Gain at 1 kHz |
|---|---|---|---|---|
| 0 | 64 | 15625 S/s | 94.5 clocks (94.5 µs) | −0.18 dB |
| 1 | 128 | 7812.5 S/s | 190.5 clocks | −0.71 dB |
| 2 | 256 | 3906.25 S/s | 382.5 clocks | −2.87 dB |
| 3 | 512 | 1953.125 S/s | 766.5 clocks | −12.40 dB |

The bit of clock n first appears in the word registered at clock R ⌈n / R⌉, so it waits 0
to R − 1 clocks, and the word is on WORD right after that edge. The group delay is
3(R − 1)/2 clocks, from the edge that samples a bit to the edge that registers the word
whose weight is centred on it. At R = 512 the Nyquist frequency is 976.6 Hz, below the
1 kHz band, so that setting is for channels near DC.

## Start-up, ratio changes and reset

The words of the first two output instants after a start hold the filter's start-up and
are not marked valid. The third, at clock 3R, is the first valid word, and it takes every
one of its bits from clock 3 on.

DEC_RATIO is sampled on every rising edge. An edge that samples a value other than the
one sampled at the edge before restarts the filter: every sum and the output count are
taken as zero at that edge, and its own bit becomes the bit of clock 1 of the new stream.
So after a change the words at the first two output instants are again not valid, and the
first valid word comes 3R clocks after the change, at the new R. A change on two edges in a
row restarts twice, and a word that the old ratio would have registered at the restarting
edge is never registered. WORD keeps the last word until the new stream registers one,
with VALID low. A change back to the value already sampled is no change.

A reset acts at once, clears WORD and VALID, and the first edge after its release is
clock 1. Reset leaves the sampled ratio at code 0, so that edge also restarts the filter
whenever DEC_RATIO is not 0. This changes nothing, because reset and restart leave the
same state.

## Python twin

olenta.dec computes the words from the definition, as integer sums of the 3R − 2 sinc3
taps over the bits, with no modular arithmetic and no floating point. `run(bits, changes)`
takes the bits from clock 1 and a list of (clock, R) pairs, the first at clock 1, and
returns each valid word with the clock that registers it. `words(bits, R)` gives the words
at one ratio. A reset is modelled by running the twin again on the bits after it.

`python3 -m olenta.measure decimate FILE --ratio R` runs rtl/olenta_dec.sv in Icarus on a
file with one bit a line (0 or 1, the first line at clock 1, a newline after the last bit
optional) and prints the valid words, one a line. A missing file, any other line, a ratio
outside 64, 128, 256 and 512, or a file too short for one valid word (3R bits) fails with
a message and prints no word.

## Verification

| Bench | Figures | What it runs |
|---|---|---|
| dec_bench | failures, sndr_db, sndr_gap_db | cocotb 2.1 on Icarus 13, one copy of olenta_dec a case (rtl/tb/dec_lanes.sv), every case against the twin |
| reset_test | unknown_outputs, unknown_state | olenta_digital in a plain Icarus testbench |
| flow | route_violations, setup and hold slack | olenta_digital through the stock OpenROAD flow |

`python3 -m olenta.decbench` drives all copies on one clock for 140544 clocks. Each copy
runs its own case and is then held in reset. A case passes when every valid word and the
clock of every VALID pulse equal the twin's, no output read while VALID is high is
unknown, and, for a stuck bitstream, every valid word is R³ or 0.

| Case | Bits | Clocks | R |
|---|---|---|---|
| random_R | random, seed 1 | 32768 | each R |
| model_R | the model's −6 dBFS, 100 Hz sine | 140544 | each R |
| ratio_change | random | 32768 | 256, 64 at clock 1000, 512 at 1337, 128 at 4000, 64 at 7000, 128 at 7001, 256 at 8280, 256 again at 12000, 512 at 20000, 64 at 30000 |
| reset_mid_stream | random | 32768 | 256, resets over clocks 1000 to 1003, 2283, 3308 and 5000 to 5009, and 128 from clock 5004 |
| stuck_one_R, stuck_zero_R | all 1, all 0 | 8192 | each R |

Clock 8280 would register a word of the R = 128 stream that started at 7001, clock 2283
would register one of the stream after the first reset, and clock 3308 follows a valid
word.

The sine comes from olenta.model with the default parameters and seed 1, as in the model
bench, with the first 2000 bits dropped. 140544 clocks are the shortest record for which
the 100 Hz tone lies two window skirts (14 bins) from DC both in the words at R = 256 (547
valid words) and in the SNDR routine's own decimation by 16. sndr_db is taken from the
valid words at R = 256 with the routine's window, skirts and harmonic handling, at the
output rate and with the decimator's sinc3 gain corrected. sndr_gap_db is its distance from
olenta.sndr on the same bits.

Results of commit 28b25d2, run outside sign-off (`python3 -m olenta.decbench` and `python3 -m olenta.resettest`):

| Figure | Value |
|---|---|
| dec_bench failures | 0 of 18 cases |
| dec_bench sndr_db | 92.40 dB |
| dec_bench sndr_gap_db | 0.00 dB (routine 92.40 dB on the same bits) |
| dec_bench CPU time | 36 to 38 s, of which about 27 s in the simulation and 7 s in the model |
| reset_test | 2941 samples, 0 unknown outputs, 0 unknown registers |

reset_test now runs olenta_digital and checks all 37 output bits, with DEC_RATIO at 0 and
later 2, so that words are registered and a restart happens in the known part of the run.
While BS is unknown, DEC_WORD and the integrators are left out of the check, because an
unknown bit reaches them as any data would. DEC_VALID and the decimator's count, start-up
and ratio registers stay in.

The planted fault dec_comb_delay (tests/faults/dec_comb_delay.patch) gives the second comb a
delay of two output words. Applied to a copy, dec_bench reports failures = 14: every case
fails but the four stuck at 0, whose words stay 0 whatever the combs do. The words of the
sine then give 93.43 dB and a gap of 1.03 dB.

## Flow

olenta_digital goes through the stock flow with the settings of flow/config.mk (slow and
fast corners, 5 % derate). DEC_RATIO has the same input budget as BS, and DEC_WORD and
DEC_VALID the same output budget as TRIM.

`python3 flow/run.py`, run once on the tree of commit 28b25d2 with NUM_CORES = 2, gave:

| Figure | Slow (ss, 100 C, 1.60 V) | Fast (ff, −40 C, 1.95 V) |
|---|---|---|
| setup slack | 373.14 ns | 392.06 ns |
| hold slack | 0.63 ns | 0.16 ns |

Routing left 0 violations. The cells take 21821 µm² of a 49655 µm² die. The run took 6 minutes and 628 CPU seconds.
