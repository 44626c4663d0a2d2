kind = "models"

[[corner]]
name = "ss_hot"
process = "ss"
temp = 85
