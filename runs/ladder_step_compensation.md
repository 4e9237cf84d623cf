# ladder_step with every compensation moved by 1 fF

Schematic of sar10_dac, no mismatch (sample 0), kit models at each corner. Every
compensation capacitor ccomp0 to ccomp8 was moved by the deck parameter dcomp at once.
Commands, from the project root:

    signoff sim signoff/sar10.toml ladder_step --corner C --samples 0 -j 1 --out build/r6n_C
    signoff sim signoff/sar10.toml ladder_step --corner C --samples 0 --at dcomp=1e-15,-1e-15 -j 1 --out build/r6_C

The table gives step_lsb, the ladder-output step between codes 511 and 512 in LSB of the
ladder span, and the output gain.

| corner  | dcomp = -1 fF | dcomp = 0 | dcomp = +1 fF | gain    |
|---------|---------------|-----------|---------------|---------|
| tt      | 1.0210        | 1.0101    | 0.9993        | 0.91234 |
| ss_cold | 1.0323        | 1.0226    | 1.0129        | 0.9156  |
| ff_hot  | 1.0224        | 1.0101    | 0.9978        | 0.90824 |

A 1 fF error on every bridge at once moves the step by 0.010 to 0.012 LSB at each corner,
and the cap corners move the nominal step by 0.013 LSB. Both are far inside the 0.1 to
1.9 LSB limit of ladder_step_511_512. The compensation is a schematic estimate here; the
run with extracted wire capacitance varied by layer pair waits for the drawn ladder.
