# Design notes

No design failure has been met yet, because no analog block has been simulated.
