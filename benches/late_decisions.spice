* LATE DECISIONS
* Past the last timestep mark of a clock the steps grow to 5 ns, where the StrongARM can sit at its
* metastable point and a decision need not follow v2. The run therefore fails when, in any clock,
* the StrongARM outputs are still on one side of half supply at the last mark, or either output
* crosses half supply between the last mark and the end of phase 1. The last mark is a PWL
* breakpoint, so a timepoint falls on it in every clock, and the run also fails unless exactly one does.
.save v(xcomp.outp_n) v(xcomp.outn_n)
.csparam last_mark={mark_last - clk_delay}
.control
let half = supply/2
let outp = v(xcomp.outp_n) - half
let outn = v(xcomp.outn_n) - half
let points = length(time)
let phase = time - clk_start - period*floor((time - clk_start)/period)
let before = phase[0,points-2]
let after = phase[1,points-1]

* undecided at the last mark
let at_mark = abs(before - last_mark) lt 1p
let same_side = (outp[0,points-2]*outn[0,points-2]) gt 0
let undecided = at_mark*same_side
let marks_found = nint(mean(at_mark)*length(at_mark))
let undecided_at_last_mark = nint(mean(undecided)*length(undecided))

* crossing after the last mark, before CLK falls
let window = (before ge (last_mark - 1p))*(after le (period/2 + 1p))
let crossing = ((outp[0,points-2]*outp[1,points-1]) le 0) + ((outn[0,points-2]*outn[1,points-1]) le 0)
let late = window*(crossing gt 0)
let decisions_after_last_mark = nint(mean(late)*length(late))

echo "decisions_after_last_mark = $&decisions_after_last_mark"
echo "undecided_at_last_mark = $&undecided_at_last_mark"
echo "marks_found = $&marks_found"
if marks_found ne (clocks + 1)
  echo "Error: $&marks_found timepoints on the last mark, not one in each clock"
  quit 1
end
if (decisions_after_last_mark + undecided_at_last_mark) gt 0
  echo "Error: the StrongARM decided after the last timestep mark"
  quit 1
end
.endc
