# Fully differential CCII analysis
