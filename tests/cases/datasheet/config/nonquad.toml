include = "config/limits.toml"

[[bench]]
name = "frontend"
command = "true"

[[bench]]
name = "sequencer"
command = "true"
no_corners = "RTL in Icarus"
