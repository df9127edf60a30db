[sets.reference
first_seed = 1
