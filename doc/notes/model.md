# Real-number model: step error

The model bench (`model` in signoff/lishyst.toml) takes every parameter of model/lishyst.sv from block runs at the corner and compares the model's step with the transistors' on the step bench's stimulus. The first cut missed the specification's 20 % at tt by far. Four causes were found in turn, each from the block runs and the CMP waveform of the step bench.

| version | conveyor | CMP floor | Cp taken over | step error, tt / slow / fast |
|---|---|---|---|---|
| first cut | one pole, the first moment of its step | fixed, the resting level at -2 uA | resting level to trip | 38 % at tt |
| second | two equal poles | rises with the input to the level at 0.9 Iref | resting level to trip | 11.7 / 17.4 / 9.2 % |
| third | two equal poles | as above | 0.9 Iref level to trip | 10.3 / 16.6 / 5.3 % |
| fourth | equal poles, their number from the spread of the step | as above | as above | 6.3 / 6.2 / 8.1 % |
| final | as above | as above | as above | 2.9 / 8.7 / 5.9 % |

Each row comes from `signoff sim signoff/lishyst.toml model` at tt, slow and fast, with the bank and core extracted. The final row is from the CI run. It also has OUT follow the decision only once the output delay has passed, and the testbench drive the input half a step off the model's sampling, which moved each figure by less than 0.2 %.

## Clamped node against a lagging input

CMP cannot go below its resting level, so while the conveyor's output is still below the copy current the clamps absorb the difference. The charge lost in the conveyor's lag therefore does not delay the decision one for one, and a single pole with the right first moment has a tail that is far too long. The conveyor's output step was measured in the block run. Its rising step has a delay of 99 ns and a spread of 79 ns at tt (1.6 poles), its falling step 101 ns and 51 ns (3.9 poles). The model now uses a chain of equal poles whose number is the rounded square of delay over spread, two for the rising and four for the falling step at every corner.

## Resting level that follows the input

In the low state at -2 uA the ICN copy and the conveyor's NMOS output are in triode and CMP rests at 0.107 V (tt). As the input rises toward Ith+, CMP follows its resting level quasi-statically up to 0.32 V at 0.9 Iref, where the copies leave triode. Only the swing from there to the trip (0.676 V) must be charged by the net current. The model's floor is a straight line between the resting levels at -2 uA and at 0.9 Iref, and the high state has the same ceiling. The charge below the knee comes quickly, so Cp is taken as the mean capacitance from the knee to the trip. It is 96 fF at tt against 120 fF over the whole swing, because the copies' triode capacitance lies below the knee.

## Output delay

The delay from CMP at the trip to OUT at VDD/2 is taken with CMP ramped through the trip by a source. The second to fourth versions ramped it at the slope of the switched state, on the grounds that the loop regenerates once inv1 moves. On the step bench at tt, CMP passes the trip 19 ns before OUT rises and 16 ns before it falls, but the faster ramp gave 30 ns and 10 ns, because BUF rises on the follower's half-unit source and lags a fast CMP. The final version ramps CMP at the slope that the model gives it before the trip, which gives 20 ns and 16 ns at tt.
