* no cable here
