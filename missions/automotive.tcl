# Mission: an automotive-style controller over fifteen years, powered about a
# thousand hours a year from cold starts through warm driving to hot idle
# under the bonnet, and off the rest of the year, each PMOS stressed half the
# time
years 15
stress_probability 0.5
off_hours 7760
segments {
    {hours 100 temperature -35}
    {hours 500 temperature 25}
    {hours 300 temperature 90}
    {hours 100 temperature 125}
}
coefficients shipped
