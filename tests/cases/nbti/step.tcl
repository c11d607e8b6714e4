# One year: 4000 hours at 125 C, then 4000 hours at -40 C
years 1
stress_probability 1.0
off_hours 0
segments {
    {hours 4000 temperature 125}
    {hours 4000 temperature -40}
}
