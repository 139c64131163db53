# Read the Liberty file named by SLATE_LIBERTY
read_liberty $::env(SLATE_LIBERTY)
