# Design notes

No design failure has been met yet, because no block has been simulated.
