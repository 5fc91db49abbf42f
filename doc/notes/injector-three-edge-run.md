# Both crossings of I in one injector run

To save two of the injector bench's runs for each M, we kicked both crossings of I in one run: the rising-crossing kick at the second reference edge, then a third edge one period and half a ring cycle later for the falling crossing. One late and one early run then gave both pairs.

At typical this moved beta at the falling crossing for M = 16 from 0.1903 (the two-edge runs of the injector bench) to 0.1669, while beta at the rising crossing moved only from 0.2477 to 0.2452. In the three-edge run the falling kick starts from the held value of the rising kick, which has the opposite sign and about 0.4 V more than the held value of a first period at the same crossing. We take that as the likely cause, without a run that separates it: a sample-and-hold with any memory of its last value injects a different charge than it does in lock, where successive held values sit near zero at one crossing.

Each crossing is again kicked in its own pair of two-edge runs, whose first period holds the same crossing and error as the kick.
