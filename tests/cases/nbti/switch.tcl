# One year of 8000 hours on at 25 C, then 760 hours off
years 1
stress_probability 0.5
off_hours 760
segments {
    {hours 8000 temperature 25}
}
