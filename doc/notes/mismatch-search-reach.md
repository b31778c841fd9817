# Comparator search judged by its last decisions

The halving search of bench mismatch (bench/mismatch_comparator.sp) first refused any result whose last three decisions agreed, taking agreement as a sign that the threshold lay beyond its reach. Its first two seeds at tt were refused. Their waveforms showed searches that had crossed the threshold at the fifth step and then closed in from one side, as a successive approximation does when the threshold lies just beyond a step's end: the moves left after any decision add up to no more than that decision's own move, so the last decisions of a good search can all agree.

The check now refuses a search only when every decision from its start agrees, which is the case of a threshold beyond the search's total reach of twice its first move. The result is the zq pin's mean level over the last period, within the last move, 0.25 mV both before and after cancellation, of the threshold.
