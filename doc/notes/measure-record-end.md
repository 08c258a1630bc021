# Feedback edges at the end of a record

A feedback edge that falls after the last recorded reference edge is paired with the reference edge before it, which reads as an error of nearly a whole reference period and would fail any lock check. Feedback edges more than half a reference period outside the reference record are therefore dropped, and the lock window ends at the last reference edge that has a feedback partner. A test with the feedback edge past the record's end covers this.
