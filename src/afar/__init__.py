"""afar-rectifier-study: UHF RF-to-DC rectifiers and a trimmable limiter on SKY130A."""
