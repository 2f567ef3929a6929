# Production calibration

Every part is calibrated once at production test. The converter forms each output as
512 + sum over k of (2 Dk - 1) Wk from its twelve raw decisions, and the twelve weights Wk
must match the part's own array, whose bridge is twice its ideal value and whose units are
mismatched. The tester applies a sine of known frequency and level, reads a short record of raw
words, and runs the weight solver (calibration/solver.py). The solver fits the twelve weights
jointly with the sine's sine, cosine and offset terms by linear least squares and sets the gain
from the known level. The tester then shifts the packed weights into the part. Offset is
reported but is never corrected.

## Stimulus and record

| quantity | value |
|---|---|
| clock | 4 MHz, 20 clocks a conversion, so fs = 200 kS/s |
| cnv | held high, so the converter runs at fs |
| reference | 1.5 V |
| input common mode | 0.75 V |
| sine frequency | 29/128 of fs, 45.3125 kHz (`--frequency 0.2265625`) |
| sine level | -1 dBFS, 1.337 V peak differential, 456.33 LSB (`--level 456.33`) |
| record | 128 consecutive conversions (70 as a stretch) |

The generator must be locked to the converter's clock. The fit takes the frequency as exact, and
a 100 ppm error already leaves a residual beyond the solver's bound on 128 samples. For the same
reason cnv must stay high while a record is taken. The fit places each word at its conversion
number, so an idle gap within the record would shift the phase of every later word.

We chose 29/128 for short records. The numerator is odd, so each of the 128 conversions sees its
own phase, and the first 70 of them are 70 distinct phases spread over the cycle. A frequency of
the form J/N with a small N gives only N distinct inputs and is refused. The frequency also stays
well away from fs/2. Near fs/2 the sampled sine and cosine differ only by a slow envelope, and a
short record sees too little of that envelope to tell them apart. At 0.499 fs the 70-sample fit is
refused as ill-conditioned, while 29/128 of fs leaves the fit well conditioned.

The level is given to the solver in LSB of the output, that is the peak differential voltage
times 1024 / (2 vref) with the tester's own reference. It sets the converter's gain, so the
generator's amplitude error becomes the part's gain error one for one. At -1 dBFS the crests stay
some 60 LSB inside the range, because the weights sum to at least 520 LSB at every corner (the
weight_sum row of the sign-off run), so no word clips.

## Sequence

1. Power the part, hold rst_n low, then release it with tm = 00, cnv high and the clock running.
   The first conversion after reset is flagged invalid (dv stays low).
2. Apply the sine and let it settle.
3. Set tm = 01. Each conversion's twelve raw bits leave on sdo, D11 first, during the next
   conversion. The first word after tm changes is discarded, because tm may change in the middle
   of a conversion. Keep the next 128 consecutive words and write them to a record file, one word
   a line, D11 first (for example `100101110010`).
4. Run the solver (below). On a refusal, see the last section.
5. Set tm = 10 and shift the 192-bit load word into sdi, first character first. The word holds
   W11 first and each weight MSB first, so the first bit shifted in is W11's bit 15. Conversions
   go on with the old weights while the word is shifted, because it lands in a staging register.
6. Leave tm = 10 at a conversion boundary. The bank takes the staging register only if exactly
   192 bits were shifted, and any other count is discarded, so the old weights stay.
7. Set tm = 00. The part now converts with its own weights.

## Solver

```
python3 -m calibration.solver record.txt --frequency 0.2265625 --level 456.33 --out part_0042
```

On success it prints the twelve weights in LSB with their 16-bit codes, the offset, the rms
residual and the condition number, and exits with 0. With `--out DIR` it also writes two files.

| file | contents |
|---|---|
| DIR/weights.json | record length, frequency and level, the weights W11 to W0 in LSB, their 16-bit codes (6 fractional bits), the offset in LSB from mid-scale, the rms residual in LSB and the condition number |
| DIR/load_word.txt | the 192-character load word of 0 and 1 for step 5 |

The offset is the fitted mean of the sine relative to code 512. It is logged with the part's test
record and is not subtracted anywhere.

The same fit is available to scripts as `calibration.solver.solve(words, frequency, level)`,
where words is an (M, 12) array of 0 and 1 with D11 in column 0. It returns the weights, codes,
load word, offset, residual and condition, or raises `SolverError` with the message that the
command line prints.

## Refusals

The solver refuses a record or a result in the cases below. It prints one line on stderr that
starts with `solver:`, exits with 1 and writes nothing.

| refusal | bound |
|---|---|
| a line that is not exactly 12 characters of 0 and 1 | |
| a record shorter than the minimum | 64 words |
| a bit that never toggles | |
| words of all ones or all zeros (the input clips) | more than 2 |
| a sine that repeats within the record | fewer than 64 distinct phases |
| an ill-conditioned system | condition number above 1000 |
| a residual beyond its bound | 0.5 LSB rms |
| a weight that is not positive or does not fit 16 bits | 0 < code < 65536 |
| a weight outside its band around the drawn array's nominal | W11, W10 within 5%; W9 to W6 within 10%; W5 to W1 from 0.55 to 1.30 times; W0 from 0.25 to 1.75 times |
| weights out of order | each below the one above it, except W5 against W6 |

W6 and W5 are not compared because they are nominally almost equal, and on a good part either can
be the larger. The bands hold an array with 3% unit mismatch and a 20% CPL. A level more than 5%
off, a record read in reverse or with two bits swapped, and a wrong frequency are all refused.

When a part is refused, nothing is loaded and it keeps its reset weights. The tester takes a
fresh record once (steps 2 to 4). If the second record is refused too, the part is binned as a
calibration failure. When the same refusal hits several parts in a row, the setup is suspect
(frequency, level, clock lock or the bit order of the read-out) and the lot is stopped, not binned.

## 70-sample records

A 70-sample record is accepted and saves 58 conversions of test time. On the synthetic arrays of
the solver's tests, weights from 70 samples and from 128 samples both stay within 1 dB of weights
from 4096 samples, scored on a separate 4096-sample -1 dBFS record near fs/2
(`python3 -m pytest -q tests/test_solver.py`). The tester keeps the same frequency and level and
simply stops after 70 words.
