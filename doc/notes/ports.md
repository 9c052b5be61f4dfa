# Port changes against the plan

- lishyst_conveyor has no TIMER port. The wake timer is timed by a replica inside lishyst_output, because a copy of the real negative path slows down as a positive input grows (see the note on the wake timer).
- lishyst_output takes PG and PC for that replica, and no longer takes TIMER or NG.

The README's block diagram shows the ports as built.
