# Attempts of the hand-model start

Four runs of `odela size fia-comparator --spec specs/comparator.toml --trials 0 --seed 7` were made while the sizer was built, each with the layout check of the committed design and the start. The hand model's figures are the worst of the corners of each row, as in the report. The extracted figures are those of `signoff sim` on the extracted layout of each sizing, with the short noise bench of signoff (96 decisions, a standard error of about 15%).

## 1 Runs

The table below gives the start of each run beside the committed design.

| Attempt | What changed | Model noise (uV) | Model delay ss_1v08 (ns) | Extracted noise (uV) | Extracted delay ss_1v08 (ns) | Extracted energy ff_1v32 (pJ) | Area (um2) | Record |
|---|---|---|---|---|---|---|---|---|
| committed | | 340.3 | 2.408 | 217.7 | 4.748 | 0.7589 | 593.4 | runs/size_check_committed.csv |
| 1 | area from the hand model's device sum (target 470 um2), delay target 2.5 ns, tran bench only | 309.8 | 2.488 | not run | 4.655 | 0.7547 | 630.5 (frame) | not kept |
| 2 | area from the layout generator's frame (target 600 um2), 60 evaluations | 324.0 | 2.407 | 217.7 | 4.734 | 0.7611 | 593.4 | runs/size_attempt_2.md |
| 3 | 150 evaluations | 270.6 | 2.491 | 181.4 | 5.173 (missed) | 0.7840 | not read | runs/size_attempt_3.txt, runs/size_study.csv of that run not kept |
| 4 | delay target 2.41 ns, the committed design's model figure | 293.5 | 2.410 | 157.3 | 4.912 | 0.7749 | 599.8 | runs/size_start.md, runs/size_check_start.csv |

## 2 Reading

The hand model's sum of device areas held the committed design at 465 um2 against its 593.4 um2 layout, and the first start, held to the same sum, drew a frame of 630.5 um2 that misses the area row. Its report was overwritten by the next run, and its figures were read from the report before that. From attempt 2 on, the sizer asks the layout generator for the frame of each sizing, which follows the rows of the layout and lies 4.5 um2 outside the GDS outline of the committed design.

The model's delay at ss_1v08 is about half the extracted one (2.408 against 4.748 ns for the committed design), and the ratio grows with the sizing. The start of attempt 3, held to 2.5 ns on the model, took 5.17 ns on its layout, so from attempt 4 the model's delay may not exceed the committed design's. The start of attempt 4 still takes 4.91 ns, which meets the delay row but not the 4.7 ns that the study's margin aims for.

In attempt 2 the committed design and the start give 217.687 uV at ss_1v08 to six digits, although their netlists differ. The short noise bench fits 96 decisions, and two designs that decide every sample alike give the same fit, so a move of the noise smaller than its standard error may not show at all.
