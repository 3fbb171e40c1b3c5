# Model records (test input)
