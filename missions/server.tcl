# Mission: a server, powered the whole year at a fixed temperature for ten
# years, each PMOS stressed half the time
years 10
stress_probability 0.5
off_hours 0
segments {
    {hours 8760 temperature 65}
}
coefficients shipped
