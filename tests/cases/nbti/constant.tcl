# Three years at 85 C in three segments a year, with no off time
years 3
stress_probability 0.7
off_hours 0
segments {
    {hours 1000 temperature 85}
    {hours 5000 temperature 85}
    {hours 2760 temperature 85}
}
