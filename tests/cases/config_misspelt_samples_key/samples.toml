# first_seed misspelt in the reference set
[sets.reference]
frist_seed = 1
count = 200
