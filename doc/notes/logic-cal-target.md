# logic: calibration target from the measured calibration fraction

## What was seen

The calibration target's reset value was first worked out for a calibration current of Ip/16,
which gives 2·W·(0.70 GHz/16)/7.2 GHz = 199 counts at W = 2^14. The proportional pump calibrates
at about Ip/24 (cpp, calibration sources), so the value became 2·W·(0.70 GHz/24)/7.2 GHz = 133
counts. The pfdcp bench now measures the fraction itself (cal_fraction), and at code 19 it reads
0.0399 at tt, 0.0415 at ss and 0.0385 at ff, not 1/24 = 0.0417.

## Cause

The count difference is proportional to Kvp·Ical·Rp, and Ical is a fraction of Ip. With a target
worked out for 1/24, a pump whose real fraction is 0.0399 reads 4.5% low, so the search trims Ip
about 4.5% high. With the first Ip/16 target the search would have raised ip_code until Ip was 1.5
times the nominal value, about seven code steps high.

## Fix

The reset value of the target register is now taken from the measured fraction at tt:

    D_target = 2·W·(0.70 GHz·0.0399)/7.2 GHz = 127 counts at W = 2^14

A change of the calibration sources in cpp must change this value with it. Note that the fraction
moves by about ±4% over the corners, which the ±7% acceptance window has to absorb along with the
count error.

With 127 and the nearest-code rule of the search, `pllmodel run` (model) trims to code 18 at tt
(98.7% of 0.70 GHz), 16 at ss (107.1%) and 20 at ff (99.0%).

## Registers case

The registers case of the logic bench checks the reset values against its own table of the
register map. That table held 133 for the target and 2 for the band offset, so the case failed
once the logic moved to 127 and 1. The table now follows the register map in the README.
