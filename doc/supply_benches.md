# Idle and compliance benches

Two DC benches hold the channel's supply rows: benches/idle.sp the static
current with the outputs idle, and benches/compliance.sp the cathodic full
scale against the supply (architecture section 8.1). This page gives their
states, their figures, the hand sum of the idle current and the results of
the sign-off run on the extracted channel.

## 1 Benches

Both decks draw the references and the input out of their pins with current
sinks to VSS, so that the currents flow from VDD through the channel's PMOS
diodes and count in the current of the VDD source. Their states are given in
the following table.

| Bench      | Inputs high                          | Load               | Prints                      |
|------------|--------------------------------------|--------------------|-----------------------------|
| idle       | DUM, RET2, SHORT (HOLD low)          | 10 kOhm, E1 to E2  | idd (uA)                    |
| compliance | CATH, SRC2, RET1, T0 to T2, G0 to G3 (HOLD low) | 10 kOhm, E1 to E2 | i_low, i_high (uA), fs_shift (%) |

The idle bench draws 2 uA out of ITH, 20 nA out of IOFS and 2 uA out of IIN,
and prints the current of the VDD source. A current no greater than the three
drawn currents means that the references are fed from elsewhere, and the deck
then prints no figure.

The compliance bench takes one operating point at {vdd} and one at 5.0 V,
with every high control input following the supply. It prints

    fs_shift = |i_low - i_high| / i_high * 100

as a magnitude, so that a current that falls with the supply and one that
rises both read against the row's lone maximum (second review, case 4).
Without cathodic current at 5.0 V it prints no figures.

## 2 Idle current by hand

Architecture section 4.3 budgets the static current. The terms of the
nominal sizing are given in the following table. The VCP bias and the buffer
tail are copies of the NMOS bias diode, which carries the half-unit copy of
ITH, 1 uA. The buffer's added tail is off while HOLD is low (doc/gain_hold.md).

| Branch                                  | Hand (uA) |
|-----------------------------------------|-----------|
| Threshold reference ITH                 | 2.00      |
| Offset reference IOFS                   | 0.02      |
| Input IIN                               | 2.00      |
| VCP bias, bias diode and its mirror leg | 2.00      |
| Gain buffer tail, two copies            | 2.00      |
| Total                                   | 8.02      |

The hand sum holds for the adopted sizing too, as every term is a reference
current or a copy of one by a ratio of widths at a common length, which the
adopted sizing keeps. test_idle_current_at_tt holds the schematic's idd at tt
between the hand sum and 10 % above it. The copies sit at larger drain
voltages than the diode and carry a little more than their ratio, so the first
release's schematic read about 5 % high, and the adopted extracted channel
reads 4.0 % high at tt (section 3). A band of plus or minus 10 % would pass a
buffer with one tail copy missing (7.32 uA on the first release's schematic),
which the one-sided band catches.

## 3 Results after extraction

The figures of signoff run signoff/channel.toml at commit 31ad91a on the
extracted channel are given in the following table.

| Figure       | tt, 37 C | ss_cold, -40 C | ff_hot, 125 C | Limit       |
|--------------|----------|----------------|---------------|-------------|
| idd          | 8.34 uA  | 8.44 uA        | 8.32 uA       | at most 15 uA |
| fs_shift     | 0.024 %  | 0.025 %        | 0.025 %       | at most 2 % |

At every corner the cathodic current rises slightly with the supply, by
0.043 uA to 0.045 uA of 175.4 uA to 175.5 uA. The first release's
schematic gave 8.42 uA to 8.51 uA and 0.020 % to 0.021 %.

## 4 Tests

The tests are listed in the following table.

| File                     | Holds                                                                 |
|--------------------------|-----------------------------------------------------------------------|
| tests/test_idle.py       | the stand-in's idd at its hand value, idd at 1.002 and 0.998 times the 15 uA limit, references fed from VSS giving no figure, garbled output failing, the hand terms of the sizing, and idd of the schematic at tt against the hand sum |
| tests/test_compliance.py | a flat current at its hand values, fs_shift at 1.01 and 0.99 times the 2 % limit with the current rising and falling with the supply, a current lost at the low supply reading 100 %, no current or a reversed one giving no figures, garbled output failing, and the schematic at tt within the row and at cathodic full scale |
